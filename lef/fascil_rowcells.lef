VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# Fascil CMOS row cells.  Written by fascil/views/lef.py from the cells' GDS
# (pins: the pin net's Metal1/Metal2; OBS: the other Metal1/Metal2).
# Use with the ihp-sg13g2 tech LEF (layers Metal1, Via1, Metal2).

SITE FascilSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END FascilSite
MACRO fascil_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fascil_inv_x1 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SYMMETRY X Y ;
  SITE FascilSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.005 1.55 1.355 1.81 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.33 0.655 1.545 0.945 ;
        RECT 1.33 0.945 1.54 1.1 ;
        RECT 1.33 6.035 1.545 6.325 ;
        RECT 1.33 6.325 1.54 6.99 ;
      LAYER Metal2 ;
        RECT 1.34 0.655 1.54 6.325 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.26 1.92 7.56 ;
        RECT 0.845 6.07 1.005 7.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 1.92 0.3 ;
        RECT 0.845 0.3 1.005 1.03 ;
    END
  END VSS
END fascil_inv_x1

MACRO fascil_inv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fascil_inv_x4 0 0 ;
  SIZE 2.4 BY 7.56 ;
  SYMMETRY X Y ;
  SITE FascilSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.565 2.39 1.38 2.65 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.535 1.1 1.825 ;
        RECT 0.855 4.965 1.1 5.255 ;
        RECT 0.89 0.53 1.1 1.535 ;
        RECT 0.89 5.255 1.1 6.94 ;
      LAYER Metal2 ;
        RECT 0.86 1.535 1.06 5.255 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.26 2.4 7.56 ;
        RECT 0.405 5 0.565 7.26 ;
        RECT 1.425 5 1.585 7.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 2.4 0.3 ;
        RECT 0.405 0.3 0.565 1.74 ;
        RECT 1.425 0.3 1.585 1.74 ;
    END
  END VSS
END fascil_inv_x4

MACRO fascil_buf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fascil_buf_x1 0 0 ;
  SIZE 2.4 BY 7.56 ;
  SYMMETRY X Y ;
  SITE FascilSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.975 1.55 1.325 1.81 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.81 0.655 2.025 0.945 ;
        RECT 1.81 0.945 2.02 1.1 ;
        RECT 1.81 6.035 2.025 6.325 ;
        RECT 1.81 6.325 2.02 6.99 ;
      LAYER Metal2 ;
        RECT 1.82 0.655 2.02 6.325 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.26 2.4 7.56 ;
        RECT 1.325 6.07 1.485 7.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 2.4 0.3 ;
        RECT 1.325 0.3 1.485 1.03 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.75 2.39 0.79 2.65 ;
      RECT 0.79 0.655 1 1.1 ;
      RECT 0.79 2.375 1 2.665 ;
      RECT 0.79 6.035 1 6.99 ;
      RECT 1 2.39 1.79 2.65 ;
    LAYER Metal2 ;
      RECT 0.795 0.655 0.995 6.325 ;
  END
END fascil_buf_x1

MACRO fascil_buf_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fascil_buf_x4 0 0 ;
  SIZE 2.88 BY 7.56 ;
  SYMMETRY X Y ;
  SITE FascilSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.945 2.39 1.295 2.65 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.78 0.53 1.99 1.535 ;
        RECT 1.78 1.535 2.025 1.825 ;
        RECT 1.78 4.965 2.025 5.255 ;
        RECT 1.78 5.255 1.99 6.94 ;
      LAYER Metal2 ;
        RECT 1.82 1.535 2.02 5.255 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.26 2.88 7.56 ;
        RECT 1.295 5 1.455 7.26 ;
        RECT 2.315 5 2.475 7.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 2.88 0.3 ;
        RECT 1.295 0.3 1.455 1.74 ;
        RECT 2.315 0.3 2.475 1.74 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.72 3.23 0.76 3.49 ;
      RECT 0.76 0.53 0.97 1.825 ;
      RECT 0.76 3.215 0.97 3.505 ;
      RECT 0.76 4.965 0.97 6.94 ;
      RECT 0.97 3.23 1.76 3.49 ;
    LAYER Metal2 ;
      RECT 0.765 1.535 0.965 5.255 ;
  END
END fascil_buf_x4

MACRO fascil_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN fascil_tiehi 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SYMMETRY X Y ;
  SITE FascilSite ;
  PIN H
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.33 6.035 1.545 6.325 ;
        RECT 1.33 6.325 1.54 6.99 ;
      LAYER Metal2 ;
        RECT 1.34 5.605 1.54 6.325 ;
    END
  END H
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.26 1.92 7.56 ;
        RECT 0.845 6.07 1.005 7.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 1.92 0.3 ;
        RECT 0.845 0.3 1.005 1.03 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.05 1.55 1.33 1.81 ;
      RECT 1.33 0.655 1.54 1.1 ;
      RECT 1.33 1.535 1.54 1.825 ;
      RECT 1.54 1.55 1.58 1.81 ;
    LAYER Metal2 ;
      RECT 1.335 0.655 1.535 1.825 ;
  END
END fascil_tiehi

MACRO fascil_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN fascil_tielo 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SYMMETRY X Y ;
  SITE FascilSite ;
  PIN L
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.33 0.655 1.545 0.945 ;
        RECT 1.33 0.945 1.54 1.1 ;
      LAYER Metal2 ;
        RECT 1.34 0.655 1.54 1.375 ;
    END
  END L
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.26 1.92 7.56 ;
        RECT 0.845 6.07 1.005 7.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 1.92 0.3 ;
        RECT 0.845 0.3 1.005 1.03 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.05 5.33 1.33 5.59 ;
      RECT 1.33 5.315 1.54 5.605 ;
      RECT 1.33 6.035 1.54 6.99 ;
      RECT 1.54 5.33 1.58 5.59 ;
    LAYER Metal2 ;
      RECT 1.335 5.315 1.535 6.325 ;
  END
END fascil_tielo

MACRO fascil_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN fascil_tap 0 0 ;
  SIZE 1.44 BY 7.56 ;
  SYMMETRY X Y ;
  SITE FascilSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.26 1.44 7.56 ;
        RECT 0.335 6.97 1.105 7.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 1.44 0.3 ;
        RECT 0.335 0.3 1.105 0.615 ;
    END
  END VSS
END fascil_tap

MACRO fascil_fill1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fascil_fill1 0 0 ;
  SIZE 0.48 BY 7.56 ;
  SYMMETRY X Y ;
  SITE FascilSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.26 0.48 7.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.48 0.3 ;
    END
  END VSS
END fascil_fill1

MACRO fascil_fill2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fascil_fill2 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SYMMETRY X Y ;
  SITE FascilSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.26 0.96 7.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.96 0.3 ;
    END
  END VSS
END fascil_fill2

MACRO fascil_fill4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fascil_fill4 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SYMMETRY X Y ;
  SITE FascilSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.26 1.92 7.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 1.92 0.3 ;
    END
  END VSS
END fascil_fill4

MACRO fascil_fill8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fascil_fill8 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE FascilSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.26 3.84 7.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 3.84 0.3 ;
    END
  END VSS
END fascil_fill8

MACRO fascil_dlatch_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fascil_dlatch_x1 0 0 ;
  SIZE 5.28 BY 7.56 ;
  SYMMETRY X Y ;
  SITE FascilSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.625 4.91 4.2 5.17 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.605 2.39 4.44 2.65 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.655 0.59 0.945 ;
        RECT 0.375 6.265 0.59 6.555 ;
        RECT 0.38 0.945 0.59 1.1 ;
        RECT 0.38 6.555 0.59 6.88 ;
      LAYER Metal2 ;
        RECT 0.38 0.655 0.58 6.555 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.26 5.28 7.56 ;
        RECT 0.915 6.13 1.075 7.26 ;
        RECT 1.935 6.13 2.095 7.26 ;
        RECT 3.975 6.13 4.135 7.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 5.28 0.3 ;
        RECT 0.915 0.3 1.075 1.03 ;
        RECT 1.935 0.3 2.095 1.03 ;
        RECT 3.975 0.3 4.135 1.03 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.61 4.07 2.93 4.33 ;
      RECT 1.36 4.91 1.4 5.17 ;
      RECT 1.4 0.655 1.61 1.1 ;
      RECT 1.4 4.895 1.61 5.185 ;
      RECT 1.4 6.265 1.61 6.88 ;
      RECT 1.61 4.91 2.4 5.17 ;
      RECT 2.42 0.655 2.63 1.1 ;
      RECT 2.42 6.265 2.63 6.88 ;
      RECT 2.65 1.55 4.46 1.81 ;
      RECT 2.93 0.655 3.14 1.1 ;
      RECT 2.93 4.055 3.14 4.345 ;
      RECT 2.93 6.265 3.14 6.88 ;
      RECT 3.14 4.07 3.18 4.33 ;
      RECT 3.16 3.23 4.46 3.49 ;
      RECT 3.44 0.655 3.65 1.1 ;
      RECT 3.44 6.265 3.65 6.88 ;
      RECT 4.46 0.655 4.67 1.1 ;
      RECT 4.46 1.535 4.67 1.825 ;
      RECT 4.46 3.215 4.67 3.505 ;
      RECT 4.46 6.265 4.67 6.88 ;
      RECT 4.67 1.55 4.71 1.81 ;
      RECT 4.67 3.23 4.71 3.49 ;
    LAYER Metal2 ;
      RECT 1.405 0.655 1.605 6.555 ;
      RECT 2.425 0.655 2.625 6.555 ;
      RECT 2.935 0.655 3.135 6.555 ;
      RECT 3.445 0.655 3.645 6.555 ;
      RECT 4.465 0.655 4.665 6.555 ;
  END
END fascil_dlatch_x1

MACRO fascil_dff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fascil_dff_x1 0 0 ;
  SIZE 7.2 BY 7.56 ;
  SYMMETRY X Y ;
  SITE FascilSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.665 4.91 6.24 5.17 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.605 2.39 6.48 2.65 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.655 0.59 0.945 ;
        RECT 0.375 6.265 0.59 6.555 ;
        RECT 0.38 0.945 0.59 1.1 ;
        RECT 0.38 6.555 0.59 6.88 ;
      LAYER Metal2 ;
        RECT 0.38 0.655 0.58 6.555 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.26 7.2 7.56 ;
        RECT 0.915 6.13 1.075 7.26 ;
        RECT 1.935 6.13 2.095 7.26 ;
        RECT 3.975 6.13 4.135 7.26 ;
        RECT 6.015 6.13 6.175 7.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 7.2 0.3 ;
        RECT 0.915 0.3 1.075 1.03 ;
        RECT 1.935 0.3 2.095 1.03 ;
        RECT 3.975 0.3 4.135 1.03 ;
        RECT 6.015 0.3 6.175 1.03 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.61 4.07 1.4 4.33 ;
      RECT 1.12 4.91 2.93 5.17 ;
      RECT 1.4 0.655 1.61 1.1 ;
      RECT 1.4 4.055 1.61 4.345 ;
      RECT 1.4 6.265 1.61 6.88 ;
      RECT 1.61 4.07 2.4 4.33 ;
      RECT 2.42 0.655 2.63 1.1 ;
      RECT 2.42 6.265 2.63 6.88 ;
      RECT 2.65 1.55 6.5 1.81 ;
      RECT 2.93 0.655 3.14 1.1 ;
      RECT 2.93 4.895 3.14 5.185 ;
      RECT 2.93 6.265 3.14 6.88 ;
      RECT 3.14 4.91 3.18 5.17 ;
      RECT 3.16 3.23 6.5 3.49 ;
      RECT 3.4 4.07 3.44 4.33 ;
      RECT 3.44 0.655 3.65 1.1 ;
      RECT 3.44 4.055 3.65 4.345 ;
      RECT 3.44 6.265 3.65 6.88 ;
      RECT 3.65 4.07 4.44 4.33 ;
      RECT 3.67 4.91 4.97 5.17 ;
      RECT 4.46 0.655 4.67 1.1 ;
      RECT 4.46 6.265 4.67 6.88 ;
      RECT 4.97 0.655 5.18 1.1 ;
      RECT 4.97 4.895 5.18 5.185 ;
      RECT 4.97 6.265 5.18 6.88 ;
      RECT 5.18 4.91 5.22 5.17 ;
      RECT 5.48 0.655 5.69 1.1 ;
      RECT 5.48 6.265 5.69 6.88 ;
      RECT 6.5 0.655 6.71 1.1 ;
      RECT 6.5 1.535 6.71 1.825 ;
      RECT 6.5 3.215 6.71 3.505 ;
      RECT 6.5 6.265 6.71 6.88 ;
      RECT 6.71 1.55 6.75 1.81 ;
      RECT 6.71 3.23 6.75 3.49 ;
    LAYER Metal2 ;
      RECT 1.405 0.655 1.605 6.555 ;
      RECT 2.425 0.655 2.625 6.555 ;
      RECT 2.935 0.655 3.135 6.555 ;
      RECT 3.445 0.655 3.645 6.555 ;
      RECT 4.465 0.655 4.665 6.555 ;
      RECT 4.975 0.655 5.175 6.555 ;
      RECT 5.485 0.655 5.685 6.555 ;
      RECT 6.505 0.655 6.705 6.555 ;
  END
END fascil_dff_x1

END LIBRARY
