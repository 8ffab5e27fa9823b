/* fascil_rowcells_ff: Fascil CMOS row cells, corner ff (mos_ff, VDD=1.32 V, -40 C).
 * Written by fascil/sim/char_rowcells.py (make char-rowcells) from ngspice
 * benches on the netlists below; do not edit by hand.
 *   fascil_buf_x1: kpex 2.5D CC (klayout-pex)
 *   fascil_buf_x4: kpex 2.5D CC (klayout-pex)
 *   fascil_dff_x1: kpex 2.5D CC (klayout-pex)
 *   fascil_dlatch_x1: kpex 2.5D CC (klayout-pex)
 *   fascil_inv_x1: kpex 2.5D CC (klayout-pex)
 *   fascil_inv_x4: kpex 2.5D CC (klayout-pex)
 *   fascil_tiehi: kpex 2.5D CC (klayout-pex)
 *   fascil_tielo: kpex 2.5D CC (klayout-pex)
 */
library (fascil_rowcells_ff) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.32;
  nom_temperature : -40;
  operating_conditions (ff) { process : 1; voltage : 1.32; temperature : -40; }
  default_operating_conditions : ff;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 0.6;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.001;
  default_input_pin_cap : 0.001;
  default_output_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  lu_table_template (delay_x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
    index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
  }
  power_lut_template (power_x1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
    index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
  }
  lu_table_template (delay_x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
    index_2 ("0.002, 0.008, 0.02, 0.048, 0.12");
  }
  power_lut_template (power_x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
    index_2 ("0.002, 0.008, 0.02, 0.048, 0.12");
  }
  lu_table_template (constraint) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.1, 0.6");
    index_2 ("0.01, 0.1, 0.6");
  }
  power_lut_template (passive) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
  }
  cell (fascil_inv_x1) {
    area : 14.5152;
    cell_leakage_power : 0.0523;
    leakage_power () {
      when : "!A";
      value : 0.0756;
    }
    leakage_power () {
      when : "A";
      value : 0.0291;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00466;
      rise_capacitance : 0.00466;
      fall_capacitance : 0.00466;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.03;
      max_transition : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_x1) {
          values ( \
            "0.01174, 0.01463, 0.02019, 0.03273, 0.06438", \
            "0.02014, 0.02479, 0.03186, 0.04449, 0.07627", \
            "0.02793, 0.03539, 0.04703, 0.06651, 0.10056", \
            "0.03760, 0.04905, 0.06729, 0.09884, 0.15344", \
            "0.04759, 0.06446, 0.09158, 0.13941, 0.22518"\
          );
        }
        rise_transition (delay_x1) {
          values ( \
            "0.00721, 0.01104, 0.01872, 0.03665, 0.08275", \
            "0.01426, 0.01735, 0.02236, 0.03745, 0.08275", \
            "0.02413, 0.02918, 0.03695, 0.05004, 0.08648", \
            "0.04149, 0.04953, 0.06214, 0.08357, 0.12043", \
            "0.07215, 0.08437, 0.10376, 0.13728, 0.19596"\
          );
        }
        cell_fall (delay_x1) {
          values ( \
            "0.01118, 0.01364, 0.01832, 0.02881, 0.05529", \
            "0.02002, 0.02416, 0.03043, 0.04129, 0.06792", \
            "0.02916, 0.03597, 0.04648, 0.06392, 0.09358", \
            "0.04218, 0.05294, 0.06985, 0.09867, 0.14778", \
            "0.05973, 0.07592, 0.10172, 0.14653, 0.22526"\
          );
        }
        fall_transition (delay_x1) {
          values ( \
            "0.00567, 0.00871, 0.01481, 0.02905, 0.06565", \
            "0.01194, 0.01445, 0.01845, 0.03003, 0.06565", \
            "0.02144, 0.02560, 0.03194, 0.04266, 0.07002", \
            "0.03873, 0.04564, 0.05620, 0.07378, 0.10370", \
            "0.06970, 0.08074, 0.09772, 0.12607, 0.17435"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_x1) {
          values ( \
            "0.00245, 0.00261, 0.00279, 0.00295, 0.00306", \
            "0.00235, 0.00239, 0.00249, 0.00266, 0.00287", \
            "0.00278, 0.00272, 0.00266, 0.00266, 0.00276", \
            "0.00434, 0.00413, 0.00384, 0.00350, 0.00319", \
            "0.00851, 0.00810, 0.00749, 0.00660, 0.00547"\
          );
        }
        fall_power (power_x1) {
          values ( \
            "0.00245, 0.00261, 0.00279, 0.00295, 0.00306", \
            "0.00235, 0.00239, 0.00249, 0.00266, 0.00287", \
            "0.00278, 0.00272, 0.00266, 0.00266, 0.00276", \
            "0.00434, 0.00413, 0.00384, 0.00350, 0.00319", \
            "0.00851, 0.00810, 0.00749, 0.00660, 0.00547"\
          );
        }
      }
    }
  }
  cell (fascil_inv_x4) {
    area : 18.144;
    cell_leakage_power : 0.2047;
    leakage_power () {
      when : "!A";
      value : 0.3182;
    }
    leakage_power () {
      when : "A";
      value : 0.0912;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.01681;
      rise_capacitance : 0.01681;
      fall_capacitance : 0.01681;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.12;
      max_transition : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_x4) {
          values ( \
            "0.01039, 0.01336, 0.01905, 0.03182, 0.06396", \
            "0.01752, 0.02279, 0.03046, 0.04347, 0.07572", \
            "0.02395, 0.03222, 0.04465, 0.06499, 0.09982", \
            "0.03220, 0.04470, 0.06387, 0.09634, 0.15202", \
            "0.04127, 0.05952, 0.08779, 0.13650, 0.22299"\
          );
        }
        rise_transition (delay_x4) {
          values ( \
            "0.00566, 0.00946, 0.01727, 0.03553, 0.08248", \
            "0.01270, 0.01623, 0.02142, 0.03650, 0.08248", \
            "0.02134, 0.02709, 0.03562, 0.04949, 0.08640", \
            "0.03685, 0.04586, 0.05945, 0.08209, 0.12051", \
            "0.06492, 0.07841, 0.09908, 0.13401, 0.19469"\
          );
        }
        cell_fall (delay_x4) {
          values ( \
            "0.00971, 0.01211, 0.01661, 0.02661, 0.05178", \
            "0.01701, 0.02161, 0.02826, 0.03904, 0.06435", \
            "0.02411, 0.03160, 0.04266, 0.06048, 0.08986", \
            "0.03381, 0.04553, 0.06320, 0.09246, 0.14153", \
            "0.04593, 0.06344, 0.09026, 0.13561, 0.21393"\
          );
        }
        fall_transition (delay_x4) {
          values ( \
            "0.00421, 0.00691, 0.01268, 0.02615, 0.06078", \
            "0.01027, 0.01302, 0.01705, 0.02750, 0.06078", \
            "0.01866, 0.02324, 0.02988, 0.04072, 0.06596", \
            "0.03427, 0.04184, 0.05282, 0.07054, 0.10026", \
            "0.06283, 0.07490, 0.09258, 0.12107, 0.16868"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_x4) {
          values ( \
            "0.00696, 0.00772, 0.00858, 0.00932, 0.00980", \
            "0.00698, 0.00711, 0.00747, 0.00818, 0.00904", \
            "0.00916, 0.00877, 0.00843, 0.00831, 0.00867", \
            "0.01623, 0.01514, 0.01377, 0.01215, 0.01068", \
            "0.03449, 0.03257, 0.02979, 0.02576, 0.02074"\
          );
        }
        fall_power (power_x4) {
          values ( \
            "0.00696, 0.00772, 0.00858, 0.00932, 0.00980", \
            "0.00698, 0.00711, 0.00747, 0.00818, 0.00904", \
            "0.00916, 0.00877, 0.00843, 0.00831, 0.00867", \
            "0.01623, 0.01514, 0.01377, 0.01215, 0.01068", \
            "0.03449, 0.03257, 0.02979, 0.02576, 0.02074"\
          );
        }
      }
    }
  }
  cell (fascil_buf_x1) {
    area : 18.144;
    cell_leakage_power : 0.1673;
    leakage_power () {
      when : "!A";
      value : 0.2299;
    }
    leakage_power () {
      when : "A";
      value : 0.1046;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00480;
      rise_capacitance : 0.00480;
      fall_capacitance : 0.00480;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.03;
      max_transition : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_x1) {
          values ( \
            "0.03035, 0.03383, 0.03992, 0.05284, 0.08466", \
            "0.04240, 0.04578, 0.05177, 0.06468, 0.09663", \
            "0.06009, 0.06384, 0.07013, 0.08321, 0.11520", \
            "0.08590, 0.09065, 0.09799, 0.11161, 0.14363", \
            "0.12113, 0.12733, 0.13689, 0.15304, 0.18592"\
          );
        }
        rise_transition (delay_x1) {
          values ( \
            "0.00970, 0.01324, 0.02053, 0.03808, 0.08400", \
            "0.00991, 0.01340, 0.02062, 0.03811, 0.08400", \
            "0.01260, 0.01566, 0.02221, 0.03891, 0.08420", \
            "0.01795, 0.02098, 0.02664, 0.04146, 0.08533", \
            "0.02649, 0.03018, 0.03618, 0.04902, 0.08866"\
          );
        }
        cell_fall (delay_x1) {
          values ( \
            "0.03301, 0.03639, 0.04204, 0.05333, 0.08021", \
            "0.04455, 0.04785, 0.05345, 0.06479, 0.09178", \
            "0.06156, 0.06527, 0.07130, 0.08312, 0.11034", \
            "0.08472, 0.08926, 0.09629, 0.10899, 0.13676", \
            "0.11341, 0.11919, 0.12811, 0.14322, 0.17259"\
          );
        }
        fall_transition (delay_x1) {
          values ( \
            "0.00935, 0.01227, 0.01805, 0.03171, 0.06776", \
            "0.00951, 0.01243, 0.01816, 0.03176, 0.06777", \
            "0.01216, 0.01486, 0.02020, 0.03311, 0.06822", \
            "0.01726, 0.01993, 0.02478, 0.03646, 0.07024", \
            "0.02555, 0.02865, 0.03376, 0.04433, 0.07474"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_x1) {
          values ( \
            "0.00943, 0.00962, 0.00985, 0.01007, 0.01020", \
            "0.00904, 0.00917, 0.00935, 0.00958, 0.00978", \
            "0.00925, 0.00932, 0.00944, 0.00964, 0.00988", \
            "0.01066, 0.01065, 0.01069, 0.01081, 0.01102", \
            "0.01484, 0.01471, 0.01463, 0.01462, 0.01473"\
          );
        }
        fall_power (power_x1) {
          values ( \
            "0.00943, 0.00962, 0.00985, 0.01007, 0.01020", \
            "0.00904, 0.00917, 0.00935, 0.00958, 0.00978", \
            "0.00925, 0.00932, 0.00944, 0.00964, 0.00988", \
            "0.01066, 0.01065, 0.01069, 0.01081, 0.01102", \
            "0.01484, 0.01471, 0.01463, 0.01462, 0.01473"\
          );
        }
      }
    }
  }
  cell (fascil_buf_x4) {
    area : 21.7728;
    cell_leakage_power : 0.5984;
    leakage_power () {
      when : "!A";
      value : 0.8331;
    }
    leakage_power () {
      when : "A";
      value : 0.3638;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00872;
      rise_capacitance : 0.00872;
      fall_capacitance : 0.00872;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.12;
      max_transition : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_x4) {
          values ( \
            "0.03238, 0.03645, 0.04309, 0.05655, 0.08903", \
            "0.04464, 0.04863, 0.05518, 0.06858, 0.10114", \
            "0.06437, 0.06882, 0.07569, 0.08921, 0.12167", \
            "0.09340, 0.09897, 0.10721, 0.12160, 0.15412", \
            "0.13295, 0.13982, 0.15034, 0.16772, 0.20132"\
          );
        }
        rise_transition (delay_x4) {
          values ( \
            "0.00986, 0.01342, 0.02062, 0.03814, 0.08463", \
            "0.00995, 0.01352, 0.02070, 0.03817, 0.08463", \
            "0.01294, 0.01610, 0.02253, 0.03898, 0.08476", \
            "0.01909, 0.02245, 0.02826, 0.04266, 0.08629", \
            "0.02917, 0.03296, 0.03939, 0.05216, 0.09074"\
          );
        }
        cell_fall (delay_x4) {
          values ( \
            "0.03735, 0.04142, 0.04771, 0.05941, 0.08562", \
            "0.04898, 0.05298, 0.05921, 0.07090, 0.09717", \
            "0.06900, 0.07336, 0.07995, 0.09196, 0.11832", \
            "0.09775, 0.10304, 0.11090, 0.12424, 0.15154", \
            "0.13536, 0.14175, 0.15153, 0.16769, 0.19718"\
          );
        }
        fall_transition (delay_x4) {
          values ( \
            "0.01023, 0.01316, 0.01866, 0.03136, 0.06488", \
            "0.01026, 0.01322, 0.01874, 0.03140, 0.06488", \
            "0.01297, 0.01568, 0.02070, 0.03253, 0.06518", \
            "0.01932, 0.02208, 0.02683, 0.03752, 0.06821", \
            "0.02958, 0.03253, 0.03765, 0.04762, 0.07469"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_x4) {
          values ( \
            "0.02663, 0.02720, 0.02807, 0.02903, 0.02968", \
            "0.02597, 0.02637, 0.02702, 0.02790, 0.02873", \
            "0.02666, 0.02671, 0.02704, 0.02771, 0.02858", \
            "0.03045, 0.02993, 0.02976, 0.02998, 0.03062", \
            "0.04120, 0.03979, 0.03870, 0.03817, 0.03825"\
          );
        }
        fall_power (power_x4) {
          values ( \
            "0.02663, 0.02720, 0.02807, 0.02903, 0.02968", \
            "0.02597, 0.02637, 0.02702, 0.02790, 0.02873", \
            "0.02666, 0.02671, 0.02704, 0.02771, 0.02858", \
            "0.03045, 0.02993, 0.02976, 0.02998, 0.03062", \
            "0.04120, 0.03979, 0.03870, 0.03817, 0.03825"\
          );
        }
      }
    }
  }
  cell (fascil_tiehi) {
    area : 14.5152;
    cell_leakage_power : 0.0493;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (H) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "1";
    }
  }
  cell (fascil_tielo) {
    area : 14.5152;
    cell_leakage_power : 0.0807;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (L) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "0";
    }
  }
  cell (fascil_tap) {
    area : 10.8864;
    is_physical_only : true;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
  }
  cell (fascil_fill1) {
    area : 3.6288;
    is_physical_only : true;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
  }
  cell (fascil_fill2) {
    area : 7.2576;
    is_physical_only : true;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
  }
  cell (fascil_fill4) {
    area : 14.5152;
    is_physical_only : true;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
  }
  cell (fascil_fill8) {
    area : 29.0304;
    is_physical_only : true;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
  }
  cell (fascil_dlatch_x1) {
    area : 39.9168;
    cell_leakage_power : 0.5176;
    leakage_power () {
      when : "!D&CLK";
      value : 0.5326;
    }
    leakage_power () {
      when : "D&CLK";
      value : 0.3426;
    }
    leakage_power () {
      when : "D&!CLK&Q";
      value : 0.5107;
    }
    leakage_power () {
      when : "!D&!CLK&Q";
      value : 0.5825;
    }
    leakage_power () {
      when : "!D&!CLK&!Q";
      value : 0.5729;
    }
    leakage_power () {
      when : "D&!CLK&!Q";
      value : 0.5645;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00445;
      rise_capacitance : 0.00445;
      fall_capacitance : 0.00445;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          values ( \
            "0.06055, 0.09473, 0.19336", \
            "0.08594, 0.11816, 0.20801", \
            "0.14453, 0.17480, 0.26660"\
          );
        }
        fall_constraint (constraint) {
          values ( \
            "0.06738, 0.10059, 0.20117", \
            "0.05664, 0.08887, 0.18262", \
            "0.06250, 0.08691, 0.16406"\
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ( \
            "-0.03711, -0.06934, -0.14160", \
            "-0.05762, -0.08789, -0.16211", \
            "-0.09375, -0.12305, -0.21094"\
          );
        }
        fall_constraint (constraint) {
          values ( \
            "-0.04297, -0.07617, -0.16406", \
            "-0.03906, -0.06934, -0.14941", \
            "-0.04199, -0.06738, -0.13477"\
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive) {
          values ( \
            "0.00350, 0.00335, 0.00370, 0.00508, 0.00889"\
          );
        }
        fall_power (passive) {
          values ( \
            "0.00350, 0.00335, 0.00370, 0.00508, 0.00889"\
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00790;
      rise_capacitance : 0.00969;
      fall_capacitance : 0.00611;
      max_transition : 0.6;
      internal_power () {
        rise_power (passive) {
          values ( \
            "0.00545, 0.00516, 0.00542, 0.00666, 0.01025"\
          );
        }
        fall_power (passive) {
          values ( \
            "0.00545, 0.00516, 0.00542, 0.00666, 0.01025"\
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.03;
      max_transition : 0.6;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_x1) {
          values ( \
            "0.06026, 0.06607, 0.07567, 0.09346, 0.13079", \
            "0.07219, 0.07799, 0.08757, 0.10534, 0.14267", \
            "0.09433, 0.10011, 0.10965, 0.12737, 0.16469", \
            "0.13294, 0.13955, 0.15017, 0.16899, 0.20707", \
            "0.18750, 0.19573, 0.20878, 0.23052, 0.27100"\
          );
        }
        rise_transition (delay_x1) {
          values ( \
            "0.01742, 0.02223, 0.03091, 0.04853, 0.09629", \
            "0.01742, 0.02224, 0.03093, 0.04856, 0.09630", \
            "0.01784, 0.02260, 0.03121, 0.04875, 0.09636", \
            "0.02181, 0.02680, 0.03527, 0.05191, 0.09791", \
            "0.02976, 0.03554, 0.04447, 0.06018, 0.10282"\
          );
        }
        cell_fall (delay_x1) {
          values ( \
            "0.07378, 0.08013, 0.09040, 0.10822, 0.14071", \
            "0.08516, 0.09150, 0.10175, 0.11956, 0.15206", \
            "0.10663, 0.11293, 0.12312, 0.14090, 0.17344", \
            "0.14510, 0.15207, 0.16319, 0.18203, 0.21564", \
            "0.19838, 0.20671, 0.21987, 0.24142, 0.27821"\
          );
        }
        fall_transition (delay_x1) {
          values ( \
            "0.02002, 0.02466, 0.03227, 0.04541, 0.07740", \
            "0.02003, 0.02467, 0.03229, 0.04545, 0.07742", \
            "0.02023, 0.02487, 0.03249, 0.04562, 0.07750", \
            "0.02412, 0.02889, 0.03640, 0.04898, 0.07965", \
            "0.03204, 0.03736, 0.04516, 0.05745, 0.08656"\
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_x1) {
          values ( \
            "0.05270, 0.05856, 0.06823, 0.08608, 0.12339", \
            "0.06368, 0.06950, 0.07912, 0.09692, 0.13425", \
            "0.08493, 0.09089, 0.10055, 0.11834, 0.15569", \
            "0.11805, 0.12552, 0.13722, 0.15689, 0.19549", \
            "0.16260, 0.17223, 0.18752, 0.21148, 0.25297"\
          );
        }
        rise_transition (delay_x1) {
          values ( \
            "0.01727, 0.02208, 0.03075, 0.04841, 0.09625", \
            "0.01723, 0.02206, 0.03077, 0.04845, 0.09626", \
            "0.01880, 0.02337, 0.03166, 0.04891, 0.09640", \
            "0.02544, 0.03063, 0.03876, 0.05427, 0.09913", \
            "0.03572, 0.04257, 0.05188, 0.06602, 0.10518"\
          );
        }
        cell_fall (delay_x1) {
          values ( \
            "0.07310, 0.07944, 0.08967, 0.10744, 0.13993", \
            "0.08549, 0.09183, 0.10207, 0.11983, 0.15231", \
            "0.10700, 0.11335, 0.12358, 0.14134, 0.17382", \
            "0.13980, 0.14602, 0.15607, 0.17356, 0.20555", \
            "0.18087, 0.18719, 0.19741, 0.21513, 0.24752"\
          );
        }
        fall_transition (delay_x1) {
          values ( \
            "0.02002, 0.02466, 0.03230, 0.04547, 0.07743", \
            "0.02001, 0.02466, 0.03228, 0.04546, 0.07744", \
            "0.01994, 0.02459, 0.03224, 0.04545, 0.07743", \
            "0.01968, 0.02427, 0.03182, 0.04483, 0.07654", \
            "0.02037, 0.02501, 0.03258, 0.04559, 0.07726"\
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_x1) {
          values ( \
            "0.02617, 0.02617, 0.02624, 0.02640, 0.02659", \
            "0.02602, 0.02601, 0.02608, 0.02622, 0.02642", \
            "0.02617, 0.02614, 0.02617, 0.02627, 0.02645", \
            "0.02742, 0.02732, 0.02725, 0.02725, 0.02734", \
            "0.03143, 0.03120, 0.03097, 0.03079, 0.03071"\
          );
        }
        fall_power (power_x1) {
          values ( \
            "0.02617, 0.02617, 0.02624, 0.02640, 0.02659", \
            "0.02602, 0.02601, 0.02608, 0.02622, 0.02642", \
            "0.02617, 0.02614, 0.02617, 0.02627, 0.02645", \
            "0.02742, 0.02732, 0.02725, 0.02725, 0.02734", \
            "0.03143, 0.03120, 0.03097, 0.03079, 0.03071"\
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_x1) {
          values ( \
            "0.01769, 0.01775, 0.01788, 0.01810, 0.01830", \
            "0.01706, 0.01711, 0.01723, 0.01741, 0.01763", \
            "0.01725, 0.01725, 0.01730, 0.01742, 0.01761", \
            "0.01963, 0.01953, 0.01947, 0.01947, 0.01957", \
            "0.02695, 0.02667, 0.02641, 0.02621, 0.02612"\
          );
        }
        fall_power (power_x1) {
          values ( \
            "0.02607, 0.02603, 0.02606, 0.02617, 0.02635", \
            "0.02624, 0.02621, 0.02624, 0.02636, 0.02653", \
            "0.02696, 0.02693, 0.02697, 0.02708, 0.02725", \
            "0.02906, 0.02902, 0.02904, 0.02914, 0.02931", \
            "0.03460, 0.03454, 0.03454, 0.03461, 0.03477"\
          );
        }
      }
    }
  }
  cell (fascil_dff_x1) {
    area : 54.432;
    cell_leakage_power : 0.7905;
    leakage_power () {
      when : "!D&CLK&!Q";
      value : 0.7531;
    }
    leakage_power () {
      when : "D&CLK&!Q";
      value : 0.7419;
    }
    leakage_power () {
      when : "D&!CLK&!Q";
      value : 0.9751;
    }
    leakage_power () {
      when : "!D&!CLK&!Q";
      value : 0.9212;
    }
    leakage_power () {
      when : "D&CLK&Q";
      value : 0.6281;
    }
    leakage_power () {
      when : "!D&CLK&Q";
      value : 0.7028;
    }
    leakage_power () {
      when : "!D&!CLK&Q";
      value : 0.8057;
    }
    leakage_power () {
      when : "D&!CLK&Q";
      value : 0.7962;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00446;
      rise_capacitance : 0.00446;
      fall_capacitance : 0.00446;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
            "0.06738, 0.09961, 0.19336", \
            "0.04102, 0.07324, 0.16699", \
            "0.00684, 0.03613, 0.10938"\
          );
        }
        fall_constraint (constraint) {
          values ( \
            "0.08105, 0.11426, 0.20508", \
            "0.09180, 0.12402, 0.20703", \
            "0.15234, 0.18359, 0.27051"\
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
            "-0.05566, -0.08789, -0.18164", \
            "-0.03223, -0.06348, -0.15332", \
            "-0.00391, -0.03223, -0.10449"\
          );
        }
        fall_constraint (constraint) {
          values ( \
            "-0.06348, -0.09570, -0.18164", \
            "-0.07812, -0.10938, -0.18750", \
            "-0.12207, -0.15332, -0.24121"\
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive) {
          values ( \
            "0.02164, 0.02144, 0.02154, 0.02255, 0.02595"\
          );
        }
        fall_power (passive) {
          values ( \
            "0.02164, 0.02144, 0.02154, 0.02255, 0.02595"\
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.01144;
      rise_capacitance : 0.00959;
      fall_capacitance : 0.01328;
      max_transition : 0.6;
      internal_power () {
        rise_power (passive) {
          values ( \
            "0.00855, 0.00815, 0.00829, 0.00934, 0.01261"\
          );
        }
        fall_power (passive) {
          values ( \
            "0.00855, 0.00815, 0.00829, 0.00934, 0.01261"\
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.03;
      max_transition : 0.6;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_x1) {
          values ( \
            "0.10556, 0.11045, 0.11861, 0.13427, 0.17027", \
            "0.11819, 0.12309, 0.13124, 0.14691, 0.18291", \
            "0.14237, 0.14726, 0.15542, 0.17108, 0.20708", \
            "0.18156, 0.18643, 0.19456, 0.21020, 0.24617", \
            "0.23308, 0.23797, 0.24612, 0.26178, 0.29779"\
          );
        }
        rise_transition (delay_x1) {
          values ( \
            "0.01457, 0.01877, 0.02653, 0.04443, 0.09373", \
            "0.01457, 0.01877, 0.02653, 0.04443, 0.09373", \
            "0.01457, 0.01876, 0.02653, 0.04443, 0.09373", \
            "0.01447, 0.01866, 0.02642, 0.04436, 0.09370", \
            "0.01463, 0.01881, 0.02656, 0.04444, 0.09375"\
          );
        }
        cell_fall (delay_x1) {
          values ( \
            "0.07830, 0.08308, 0.09091, 0.10468, 0.13284", \
            "0.08966, 0.09443, 0.10226, 0.11603, 0.14419", \
            "0.10993, 0.11470, 0.12252, 0.13629, 0.16447", \
            "0.14105, 0.14590, 0.15379, 0.16766, 0.19590", \
            "0.18552, 0.19058, 0.19872, 0.21275, 0.24111"\
          );
        }
        fall_transition (delay_x1) {
          values ( \
            "0.01363, 0.01740, 0.02370, 0.03614, 0.06938", \
            "0.01364, 0.01742, 0.02372, 0.03615, 0.06939", \
            "0.01374, 0.01751, 0.02379, 0.03620, 0.06940", \
            "0.01422, 0.01798, 0.02421, 0.03649, 0.06951", \
            "0.01564, 0.01931, 0.02526, 0.03710, 0.06971"\
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_x1) {
          values ( \
            "0.02780, 0.02786, 0.02798, 0.02817, 0.02840", \
            "0.02793, 0.02799, 0.02810, 0.02830, 0.02853", \
            "0.02868, 0.02874, 0.02885, 0.02905, 0.02928", \
            "0.03073, 0.03079, 0.03090, 0.03110, 0.03133", \
            "0.03609, 0.03615, 0.03626, 0.03645, 0.03668"\
          );
        }
        fall_power (power_x1) {
          values ( \
            "0.01912, 0.01922, 0.01939, 0.01962, 0.01982", \
            "0.01823, 0.01833, 0.01849, 0.01872, 0.01892", \
            "0.01814, 0.01823, 0.01838, 0.01860, 0.01881", \
            "0.02004, 0.02010, 0.02023, 0.02044, 0.02065", \
            "0.02615, 0.02618, 0.02626, 0.02643, 0.02665"\
          );
        }
      }
    }
  }
}
