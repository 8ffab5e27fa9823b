/* fascil_rowcells_tt: Fascil CMOS row cells, corner tt (mos_tt, VDD=1.2 V, 27 C).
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
library (fascil_rowcells_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 27;
  operating_conditions (tt) { process : 1; voltage : 1.2; temperature : 27; }
  default_operating_conditions : tt;
  voltage_map (VDD, 1.2);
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
    cell_leakage_power : 0.0513;
    leakage_power () {
      when : "!A";
      value : 0.0429;
    }
    leakage_power () {
      when : "A";
      value : 0.0597;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00446;
      rise_capacitance : 0.00446;
      fall_capacitance : 0.00446;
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
            "0.01652, 0.02111, 0.02984, 0.04951, 0.09936", \
            "0.02804, 0.03350, 0.04209, 0.06190, 0.11202", \
            "0.04102, 0.05045, 0.06461, 0.08761, 0.13771", \
            "0.05798, 0.07358, 0.09762, 0.13726, 0.20262", \
            "0.07765, 0.10155, 0.13931, 0.20382, 0.31308"\
          );
        }
        rise_transition (delay_x1) {
          values ( \
            "0.01133, 0.01733, 0.02933, 0.05734, 0.12937", \
            "0.01631, 0.02025, 0.03019, 0.05734, 0.12937", \
            "0.02928, 0.03496, 0.04365, 0.06351, 0.12942", \
            "0.05129, 0.06117, 0.07598, 0.10016, 0.14973", \
            "0.08790, 0.10391, 0.12862, 0.16929, 0.23605"\
          );
        }
        cell_fall (delay_x1) {
          values ( \
            "0.01493, 0.01862, 0.02556, 0.04119, 0.08085", \
            "0.02655, 0.03132, 0.03852, 0.05434, 0.09424", \
            "0.04034, 0.04867, 0.06112, 0.08126, 0.12128", \
            "0.05998, 0.07414, 0.09572, 0.13089, 0.18823", \
            "0.08586, 0.10820, 0.14307, 0.20164, 0.29908"\
          );
        }
        fall_transition (delay_x1) {
          values ( \
            "0.00832, 0.01277, 0.02169, 0.04250, 0.09602", \
            "0.01322, 0.01590, 0.02286, 0.04250, 0.09602", \
            "0.02480, 0.02930, 0.03612, 0.04973, 0.09653", \
            "0.04605, 0.05416, 0.06602, 0.08496, 0.11959", \
            "0.08241, 0.09626, 0.11696, 0.14988, 0.20233"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_x1) {
          values ( \
            "0.00213, 0.00225, 0.00238, 0.00247, 0.00253", \
            "0.00190, 0.00198, 0.00210, 0.00227, 0.00241", \
            "0.00194, 0.00195, 0.00200, 0.00211, 0.00228", \
            "0.00235, 0.00228, 0.00222, 0.00217, 0.00221", \
            "0.00364, 0.00345, 0.00321, 0.00292, 0.00263"\
          );
        }
        fall_power (power_x1) {
          values ( \
            "0.00213, 0.00225, 0.00238, 0.00247, 0.00253", \
            "0.00190, 0.00198, 0.00210, 0.00227, 0.00241", \
            "0.00194, 0.00195, 0.00200, 0.00211, 0.00228", \
            "0.00235, 0.00228, 0.00222, 0.00217, 0.00221", \
            "0.00364, 0.00345, 0.00321, 0.00292, 0.00263"\
          );
        }
      }
    }
  }
  cell (fascil_inv_x4) {
    area : 18.144;
    cell_leakage_power : 0.2029;
    leakage_power () {
      when : "!A";
      value : 0.1944;
    }
    leakage_power () {
      when : "A";
      value : 0.2115;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.01599;
      rise_capacitance : 0.01599;
      fall_capacitance : 0.01599;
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
            "0.01423, 0.01902, 0.02800, 0.04805, 0.09868", \
            "0.02470, 0.03104, 0.04013, 0.06025, 0.11118", \
            "0.03530, 0.04607, 0.06152, 0.08576, 0.13661", \
            "0.04925, 0.06656, 0.09228, 0.13368, 0.20091", \
            "0.06614, 0.09217, 0.13178, 0.19802, 0.30933"\
          );
        }
        rise_transition (delay_x4) {
          values ( \
            "0.00861, 0.01471, 0.02693, 0.05544, 0.12877", \
            "0.01494, 0.01856, 0.02817, 0.05544, 0.12877", \
            "0.02607, 0.03273, 0.04242, 0.06224, 0.12886", \
            "0.04526, 0.05667, 0.07310, 0.09897, 0.14978", \
            "0.07805, 0.09599, 0.12269, 0.16587, 0.23576"\
          );
        }
        cell_fall (delay_x4) {
          values ( \
            "0.01253, 0.01613, 0.02275, 0.03749, 0.07481", \
            "0.02267, 0.02806, 0.03560, 0.05052, 0.08806", \
            "0.03336, 0.04272, 0.05603, 0.07672, 0.11484", \
            "0.04774, 0.06337, 0.08616, 0.12219, 0.17973", \
            "0.06523, 0.08955, 0.12591, 0.18532, 0.28271"\
          );
        }
        fall_transition (delay_x4) {
          values ( \
            "0.00577, 0.00993, 0.01828, 0.03774, 0.08779", \
            "0.01136, 0.01427, 0.02010, 0.03775, 0.08779", \
            "0.02159, 0.02667, 0.03386, 0.04648, 0.08879", \
            "0.04033, 0.04943, 0.06207, 0.08142, 0.11447", \
            "0.07318, 0.08848, 0.11020, 0.14370, 0.19608"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_x4) {
          values ( \
            "0.00600, 0.00668, 0.00730, 0.00775, 0.00801", \
            "0.00536, 0.00569, 0.00621, 0.00690, 0.00753", \
            "0.00576, 0.00577, 0.00591, 0.00631, 0.00698", \
            "0.00784, 0.00745, 0.00707, 0.00677, 0.00681", \
            "0.01391, 0.01294, 0.01174, 0.01031, 0.00888"\
          );
        }
        fall_power (power_x4) {
          values ( \
            "0.00600, 0.00668, 0.00730, 0.00775, 0.00801", \
            "0.00536, 0.00569, 0.00621, 0.00690, 0.00753", \
            "0.00576, 0.00577, 0.00591, 0.00631, 0.00698", \
            "0.00784, 0.00745, 0.00707, 0.00677, 0.00681", \
            "0.01391, 0.01294, 0.01174, 0.01031, 0.00888"\
          );
        }
      }
    }
  }
  cell (fascil_buf_x1) {
    area : 18.144;
    cell_leakage_power : 0.1155;
    leakage_power () {
      when : "!A";
      value : 0.1284;
    }
    leakage_power () {
      when : "A";
      value : 0.1026;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00459;
      rise_capacitance : 0.00459;
      fall_capacitance : 0.00459;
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
            "0.04405, 0.04930, 0.05869, 0.07890, 0.12899", \
            "0.05679, 0.06193, 0.07120, 0.09140, 0.14166", \
            "0.08072, 0.08599, 0.09524, 0.11537, 0.16572", \
            "0.11900, 0.12532, 0.13544, 0.15592, 0.20643", \
            "0.17098, 0.17955, 0.19237, 0.21473, 0.26504"\
          );
        }
        rise_transition (delay_x1) {
          values ( \
            "0.01446, 0.02004, 0.03157, 0.05920, 0.13108", \
            "0.01450, 0.02008, 0.03160, 0.05921, 0.13108", \
            "0.01619, 0.02126, 0.03220, 0.05933, 0.13108", \
            "0.02248, 0.02686, 0.03629, 0.06154, 0.13196", \
            "0.03397, 0.03863, 0.04685, 0.06800, 0.13428"\
          );
        }
        cell_fall (delay_x1) {
          values ( \
            "0.04957, 0.05464, 0.06308, 0.07997, 0.12026", \
            "0.06166, 0.06664, 0.07503, 0.09196, 0.13235", \
            "0.08528, 0.09039, 0.09886, 0.11590, 0.15645", \
            "0.12199, 0.12813, 0.13779, 0.15600, 0.19745", \
            "0.16917, 0.17719, 0.18923, 0.20983, 0.25224"\
          );
        }
        fall_transition (delay_x1) {
          values ( \
            "0.01401, 0.01830, 0.02676, 0.04676, 0.09948", \
            "0.01406, 0.01836, 0.02682, 0.04679, 0.09949", \
            "0.01563, 0.01959, 0.02758, 0.04708, 0.09953", \
            "0.02179, 0.02554, 0.03286, 0.05100, 0.10168", \
            "0.03277, 0.03670, 0.04346, 0.05914, 0.10584"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_x1) {
          values ( \
            "0.00777, 0.00792, 0.00811, 0.00828, 0.00836", \
            "0.00742, 0.00755, 0.00771, 0.00788, 0.00801", \
            "0.00725, 0.00734, 0.00747, 0.00764, 0.00782", \
            "0.00750, 0.00754, 0.00763, 0.00777, 0.00796", \
            "0.00866, 0.00866, 0.00869, 0.00877, 0.00893"\
          );
        }
        fall_power (power_x1) {
          values ( \
            "0.00777, 0.00792, 0.00811, 0.00828, 0.00836", \
            "0.00742, 0.00755, 0.00771, 0.00788, 0.00801", \
            "0.00725, 0.00734, 0.00747, 0.00764, 0.00782", \
            "0.00750, 0.00754, 0.00763, 0.00777, 0.00796", \
            "0.00866, 0.00866, 0.00869, 0.00877, 0.00893"\
          );
        }
      }
    }
  }
  cell (fascil_buf_x4) {
    area : 21.7728;
    cell_leakage_power : 0.3631;
    leakage_power () {
      when : "!A";
      value : 0.4261;
    }
    leakage_power () {
      when : "A";
      value : 0.3001;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00831;
      rise_capacitance : 0.00831;
      fall_capacitance : 0.00831;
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
            "0.04630, 0.05232, 0.06235, 0.08321, 0.13430", \
            "0.05912, 0.06508, 0.07502, 0.09583, 0.14700", \
            "0.08423, 0.09024, 0.10008, 0.12077, 0.17199", \
            "0.12580, 0.13338, 0.14456, 0.16574, 0.21686", \
            "0.18216, 0.19227, 0.20675, 0.23060, 0.28163"\
          );
        }
        rise_transition (delay_x4) {
          values ( \
            "0.01418, 0.01965, 0.03099, 0.05867, 0.13160", \
            "0.01419, 0.01968, 0.03103, 0.05869, 0.13160", \
            "0.01579, 0.02075, 0.03153, 0.05881, 0.13161", \
            "0.02351, 0.02801, 0.03708, 0.06168, 0.13245", \
            "0.03664, 0.04183, 0.05032, 0.07060, 0.13591"\
          );
        }
        cell_fall (delay_x4) {
          values ( \
            "0.05581, 0.06191, 0.07126, 0.08861, 0.12751", \
            "0.06789, 0.07392, 0.08322, 0.10056, 0.13952", \
            "0.09281, 0.09878, 0.10803, 0.12540, 0.16447", \
            "0.13631, 0.14363, 0.15430, 0.17299, 0.21294", \
            "0.19420, 0.20360, 0.21713, 0.23899, 0.28079"\
          );
        }
        fall_transition (delay_x4) {
          values ( \
            "0.01531, 0.01955, 0.02754, 0.04592, 0.09438", \
            "0.01532, 0.01959, 0.02758, 0.04594, 0.09438", \
            "0.01608, 0.02015, 0.02798, 0.04614, 0.09443", \
            "0.02395, 0.02769, 0.03451, 0.05086, 0.09665", \
            "0.03739, 0.04147, 0.04808, 0.06224, 0.10357"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_x4) {
          values ( \
            "0.02146, 0.02199, 0.02272, 0.02346, 0.02393", \
            "0.02089, 0.02134, 0.02197, 0.02268, 0.02325", \
            "0.02058, 0.02086, 0.02132, 0.02197, 0.02266", \
            "0.02131, 0.02134, 0.02156, 0.02203, 0.02271", \
            "0.02448, 0.02408, 0.02395, 0.02410, 0.02457"\
          );
        }
        fall_power (power_x4) {
          values ( \
            "0.02146, 0.02199, 0.02272, 0.02346, 0.02393", \
            "0.02089, 0.02134, 0.02197, 0.02268, 0.02325", \
            "0.02058, 0.02086, 0.02132, 0.02197, 0.02266", \
            "0.02131, 0.02134, 0.02156, 0.02203, 0.02271", \
            "0.02448, 0.02408, 0.02395, 0.02410, 0.02457"\
          );
        }
      }
    }
  }
  cell (fascil_tiehi) {
    area : 14.5152;
    cell_leakage_power : 0.0182;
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
    cell_leakage_power : 0.0213;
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
    cell_leakage_power : 0.3179;
    leakage_power () {
      when : "!D&CLK";
      value : 0.3165;
    }
    leakage_power () {
      when : "D&CLK";
      value : 0.2705;
    }
    leakage_power () {
      when : "D&!CLK&Q";
      value : 0.2830;
    }
    leakage_power () {
      when : "!D&!CLK&Q";
      value : 0.3435;
    }
    leakage_power () {
      when : "!D&!CLK&!Q";
      value : 0.3024;
    }
    leakage_power () {
      when : "D&!CLK&!Q";
      value : 0.3917;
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
      capacitance : 0.00425;
      rise_capacitance : 0.00425;
      fall_capacitance : 0.00425;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          values ( \
            "0.08691, 0.12500, 0.26367", \
            "0.11328, 0.15137, 0.28027", \
            "0.20312, 0.23730, 0.35645"\
          );
        }
        fall_constraint (constraint) {
          values ( \
            "0.10547, 0.14160, 0.28223", \
            "0.08691, 0.12305, 0.25781", \
            "0.08691, 0.11816, 0.22852"\
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ( \
            "-0.05469, -0.09277, -0.20508", \
            "-0.08203, -0.11719, -0.22656", \
            "-0.13184, -0.16504, -0.27539"\
          );
        }
        fall_constraint (constraint) {
          values ( \
            "-0.06738, -0.10352, -0.23438", \
            "-0.06055, -0.09668, -0.21484", \
            "-0.05859, -0.08984, -0.18945"\
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive) {
          values ( \
            "0.00298, 0.00275, 0.00275, 0.00309, 0.00423"\
          );
        }
        fall_power (passive) {
          values ( \
            "0.00298, 0.00275, 0.00275, 0.00309, 0.00423"\
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00760;
      rise_capacitance : 0.00929;
      fall_capacitance : 0.00591;
      max_transition : 0.6;
      internal_power () {
        rise_power (passive) {
          values ( \
            "0.00454, 0.00423, 0.00417, 0.00445, 0.00547"\
          );
        }
        fall_power (passive) {
          values ( \
            "0.00454, 0.00423, 0.00417, 0.00445, 0.00547"\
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
            "0.08900, 0.09754, 0.11173, 0.13838, 0.19588", \
            "0.10176, 0.11030, 0.12446, 0.15110, 0.20861", \
            "0.12702, 0.13552, 0.14962, 0.17619, 0.23369", \
            "0.17995, 0.18902, 0.20373, 0.23069, 0.28828", \
            "0.26034, 0.27165, 0.28937, 0.31953, 0.37923"\
          );
        }
        rise_transition (delay_x1) {
          values ( \
            "0.02519, 0.03234, 0.04552, 0.07295, 0.14846", \
            "0.02519, 0.03234, 0.04553, 0.07297, 0.14847", \
            "0.02523, 0.03240, 0.04561, 0.07305, 0.14849", \
            "0.02832, 0.03533, 0.04801, 0.07444, 0.14887", \
            "0.03784, 0.04557, 0.05819, 0.08268, 0.15303"\
          );
        }
        cell_fall (delay_x1) {
          values ( \
            "0.11466, 0.12450, 0.14027, 0.16731, 0.21571", \
            "0.12688, 0.13671, 0.15247, 0.17951, 0.22793", \
            "0.15109, 0.16089, 0.17659, 0.20360, 0.25206", \
            "0.20396, 0.21405, 0.23001, 0.25718, 0.30582", \
            "0.28441, 0.29632, 0.31496, 0.34540, 0.39744"\
          );
        }
        fall_transition (delay_x1) {
          values ( \
            "0.03061, 0.03759, 0.04890, 0.06772, 0.11365", \
            "0.03061, 0.03759, 0.04891, 0.06774, 0.11366", \
            "0.03064, 0.03764, 0.04899, 0.06784, 0.11370", \
            "0.03289, 0.03970, 0.05062, 0.06883, 0.11414", \
            "0.04184, 0.04941, 0.06067, 0.07813, 0.12109"\
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_x1) {
          values ( \
            "0.07727, 0.08589, 0.10019, 0.12692, 0.18439", \
            "0.08881, 0.09742, 0.11167, 0.13836, 0.19586", \
            "0.11283, 0.12135, 0.13548, 0.16208, 0.21961", \
            "0.16111, 0.17105, 0.18666, 0.21442, 0.27232", \
            "0.22693, 0.24032, 0.26080, 0.29314, 0.35365"\
          );
        }
        rise_transition (delay_x1) {
          values ( \
            "0.02503, 0.03216, 0.04533, 0.07281, 0.14843", \
            "0.02500, 0.03215, 0.04535, 0.07284, 0.14843", \
            "0.02511, 0.03230, 0.04551, 0.07297, 0.14847", \
            "0.03214, 0.03893, 0.05096, 0.07628, 0.14949", \
            "0.04616, 0.05469, 0.06680, 0.08835, 0.15526"\
          );
        }
        cell_fall (delay_x1) {
          values ( \
            "0.11254, 0.12236, 0.13807, 0.16505, 0.21345", \
            "0.12576, 0.13558, 0.15129, 0.17827, 0.22667", \
            "0.15097, 0.16080, 0.17652, 0.20349, 0.25188", \
            "0.19826, 0.20782, 0.22321, 0.25003, 0.29835", \
            "0.26020, 0.26993, 0.28550, 0.31223, 0.36022"\
          );
        }
        fall_transition (delay_x1) {
          values ( \
            "0.03059, 0.03759, 0.04894, 0.06780, 0.11369", \
            "0.03059, 0.03758, 0.04893, 0.06779, 0.11370", \
            "0.03057, 0.03756, 0.04891, 0.06779, 0.11370", \
            "0.02968, 0.03665, 0.04817, 0.06742, 0.11356", \
            "0.03050, 0.03746, 0.04870, 0.06734, 0.11269"\
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_x1) {
          values ( \
            "0.02099, 0.02104, 0.02113, 0.02129, 0.02146", \
            "0.02084, 0.02088, 0.02098, 0.02113, 0.02130", \
            "0.02075, 0.02079, 0.02087, 0.02100, 0.02117", \
            "0.02090, 0.02091, 0.02094, 0.02103, 0.02118", \
            "0.02187, 0.02183, 0.02180, 0.02181, 0.02189"\
          );
        }
        fall_power (power_x1) {
          values ( \
            "0.02099, 0.02104, 0.02113, 0.02129, 0.02146", \
            "0.02084, 0.02088, 0.02098, 0.02113, 0.02130", \
            "0.02075, 0.02079, 0.02087, 0.02100, 0.02117", \
            "0.02090, 0.02091, 0.02094, 0.02103, 0.02118", \
            "0.02187, 0.02183, 0.02180, 0.02181, 0.02189"\
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_x1) {
          values ( \
            "0.01456, 0.01464, 0.01477, 0.01496, 0.01513", \
            "0.01405, 0.01413, 0.01425, 0.01443, 0.01460", \
            "0.01374, 0.01379, 0.01389, 0.01403, 0.01421", \
            "0.01405, 0.01407, 0.01411, 0.01420, 0.01435", \
            "0.01604, 0.01600, 0.01597, 0.01599, 0.01607"\
          );
        }
        fall_power (power_x1) {
          values ( \
            "0.02093, 0.02096, 0.02103, 0.02116, 0.02133", \
            "0.02094, 0.02097, 0.02104, 0.02117, 0.02134", \
            "0.02119, 0.02122, 0.02129, 0.02142, 0.02158", \
            "0.02191, 0.02194, 0.02201, 0.02214, 0.02229", \
            "0.02371, 0.02373, 0.02379, 0.02390, 0.02405"\
          );
        }
      }
    }
  }
  cell (fascil_dff_x1) {
    area : 54.432;
    cell_leakage_power : 0.4684;
    leakage_power () {
      when : "!D&CLK&!Q";
      value : 0.4375;
    }
    leakage_power () {
      when : "D&CLK&!Q";
      value : 0.5257;
    }
    leakage_power () {
      when : "D&!CLK&!Q";
      value : 0.5450;
    }
    leakage_power () {
      when : "!D&!CLK&!Q";
      value : 0.4501;
    }
    leakage_power () {
      when : "D&CLK&Q";
      value : 0.4119;
    }
    leakage_power () {
      when : "!D&CLK&Q";
      value : 0.4735;
    }
    leakage_power () {
      when : "!D&!CLK&Q";
      value : 0.4793;
    }
    leakage_power () {
      when : "D&!CLK&Q";
      value : 0.4245;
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
      capacitance : 0.00426;
      rise_capacitance : 0.00426;
      fall_capacitance : 0.00426;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
            "0.10254, 0.13867, 0.26953", \
            "0.07227, 0.10840, 0.24023", \
            "0.01074, 0.04590, 0.15332"\
          );
        }
        fall_constraint (constraint) {
          values ( \
            "0.12598, 0.16211, 0.29492", \
            "0.13086, 0.16699, 0.29297", \
            "0.21777, 0.25293, 0.37207"\
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
            "-0.08398, -0.12012, -0.25195", \
            "-0.05566, -0.09180, -0.21973", \
            "-0.00391, -0.04004, -0.14453"\
          );
        }
        fall_constraint (constraint) {
          values ( \
            "-0.09766, -0.13477, -0.26074", \
            "-0.11328, -0.14941, -0.26660", \
            "-0.17773, -0.21289, -0.33008"\
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive) {
          values ( \
            "0.01756, 0.01737, 0.01726, 0.01736, 0.01818"\
          );
        }
        fall_power (passive) {
          values ( \
            "0.01756, 0.01737, 0.01726, 0.01736, 0.01818"\
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.01103;
      rise_capacitance : 0.00929;
      fall_capacitance : 0.01278;
      max_transition : 0.6;
      internal_power () {
        rise_power (passive) {
          values ( \
            "0.00704, 0.00668, 0.00655, 0.00673, 0.00761"\
          );
        }
        fall_power (passive) {
          values ( \
            "0.00704, 0.00668, 0.00655, 0.00673, 0.00761"\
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
            "0.16108, 0.16837, 0.18061, 0.20462, 0.26111", \
            "0.17422, 0.18151, 0.19375, 0.21777, 0.27426", \
            "0.20128, 0.20857, 0.22081, 0.24483, 0.30132", \
            "0.25576, 0.26304, 0.27529, 0.29930, 0.35579", \
            "0.33306, 0.34033, 0.35254, 0.37653, 0.43303"\
          );
        }
        rise_transition (delay_x1) {
          values ( \
            "0.02150, 0.02782, 0.03986, 0.06824, 0.14603", \
            "0.02150, 0.02782, 0.03986, 0.06824, 0.14603", \
            "0.02150, 0.02781, 0.03986, 0.06824, 0.14603", \
            "0.02145, 0.02777, 0.03983, 0.06822, 0.14603", \
            "0.02143, 0.02774, 0.03977, 0.06819, 0.14604"\
          );
        }
        cell_fall (delay_x1) {
          values ( \
            "0.11599, 0.12316, 0.13493, 0.15553, 0.19764", \
            "0.12810, 0.13526, 0.14704, 0.16763, 0.20974", \
            "0.15248, 0.15964, 0.17140, 0.19198, 0.23411", \
            "0.19727, 0.20449, 0.21631, 0.23705, 0.27926", \
            "0.26123, 0.26860, 0.28055, 0.30134, 0.34362"\
          );
        }
        fall_transition (delay_x1) {
          values ( \
            "0.02027, 0.02589, 0.03517, 0.05331, 0.10178", \
            "0.02029, 0.02591, 0.03519, 0.05332, 0.10179", \
            "0.02032, 0.02594, 0.03522, 0.05334, 0.10179", \
            "0.02074, 0.02635, 0.03566, 0.05370, 0.10192", \
            "0.02185, 0.02736, 0.03637, 0.05402, 0.10199"\
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_x1) {
          values ( \
            "0.02250, 0.02257, 0.02267, 0.02284, 0.02302", \
            "0.02247, 0.02254, 0.02265, 0.02281, 0.02299", \
            "0.02275, 0.02282, 0.02292, 0.02309, 0.02327", \
            "0.02352, 0.02359, 0.02370, 0.02386, 0.02404", \
            "0.02530, 0.02536, 0.02547, 0.02563, 0.02581"\
          );
        }
        fall_power (power_x1) {
          values ( \
            "0.01588, 0.01598, 0.01613, 0.01632, 0.01647", \
            "0.01520, 0.01530, 0.01545, 0.01564, 0.01579", \
            "0.01472, 0.01481, 0.01496, 0.01514, 0.01529", \
            "0.01490, 0.01498, 0.01512, 0.01529, 0.01545", \
            "0.01655, 0.01662, 0.01673, 0.01689, 0.01707"\
          );
        }
      }
    }
  }
}
