/* fascil_rowcells_ss: Fascil CMOS row cells, corner ss (mos_ss, VDD=1.08 V, 125 C).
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
library (fascil_rowcells_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (ss) { process : 1; voltage : 1.08; temperature : 125; }
  default_operating_conditions : ss;
  voltage_map (VDD, 1.08);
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
    cell_leakage_power : 0.3019;
    leakage_power () {
      when : "!A";
      value : 0.1330;
    }
    leakage_power () {
      when : "A";
      value : 0.4708;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00426;
      rise_capacitance : 0.00426;
      fall_capacitance : 0.00426;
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
            "0.02408, 0.03118, 0.04466, 0.07525, 0.15313", \
            "0.03677, 0.04371, 0.05731, 0.08825, 0.16648", \
            "0.05690, 0.06788, 0.08416, 0.11499, 0.19343", \
            "0.08476, 0.10429, 0.13341, 0.17999, 0.26162", \
            "0.11855, 0.15074, 0.20008, 0.28053, 0.41043"\
          );
        }
        rise_transition (delay_x1) {
          values ( \
            "0.01773, 0.02699, 0.04552, 0.08875, 0.19993", \
            "0.01926, 0.02727, 0.04552, 0.08875, 0.19993", \
            "0.03393, 0.04001, 0.05234, 0.08970, 0.19993", \
            "0.06249, 0.07325, 0.08932, 0.11703, 0.20590", \
            "0.11010, 0.12930, 0.15748, 0.20185, 0.27650"\
          );
        }
        cell_fall (delay_x1) {
          values ( \
            "0.02216, 0.02819, 0.03962, 0.06559, 0.13173", \
            "0.03508, 0.04107, 0.05272, 0.07904, 0.14550", \
            "0.05518, 0.06516, 0.08001, 0.10656, 0.17323", \
            "0.08505, 0.10285, 0.12938, 0.17181, 0.24336", \
            "0.12495, 0.15475, 0.20014, 0.27375, 0.39222"\
          );
        }
        fall_transition (delay_x1) {
          values ( \
            "0.01394, 0.02133, 0.03609, 0.07055, 0.15917", \
            "0.01563, 0.02179, 0.03609, 0.07055, 0.15917", \
            "0.02922, 0.03445, 0.04354, 0.07205, 0.15917", \
            "0.05636, 0.06551, 0.07893, 0.10094, 0.16712", \
            "0.10324, 0.12003, 0.14414, 0.18135, 0.24173"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_x1) {
          values ( \
            "0.00183, 0.00191, 0.00198, 0.00203, 0.00206", \
            "0.00161, 0.00170, 0.00180, 0.00191, 0.00200", \
            "0.00155, 0.00159, 0.00166, 0.00178, 0.00191", \
            "0.00164, 0.00163, 0.00164, 0.00169, 0.00180", \
            "0.00208, 0.00201, 0.00193, 0.00185, 0.00182"\
          );
        }
        fall_power (power_x1) {
          values ( \
            "0.00183, 0.00191, 0.00198, 0.00203, 0.00206", \
            "0.00161, 0.00170, 0.00180, 0.00191, 0.00200", \
            "0.00155, 0.00159, 0.00166, 0.00178, 0.00191", \
            "0.00164, 0.00163, 0.00164, 0.00169, 0.00180", \
            "0.00208, 0.00201, 0.00193, 0.00185, 0.00182"\
          );
        }
      }
    }
  }
  cell (fascil_inv_x4) {
    area : 18.144;
    cell_leakage_power : 1.2562;
    leakage_power () {
      when : "!A";
      value : 0.6705;
    }
    leakage_power () {
      when : "A";
      value : 1.8420;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.01523;
      rise_capacitance : 0.01523;
      fall_capacitance : 0.01523;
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
            "0.02041, 0.02802, 0.04205, 0.07352, 0.15341", \
            "0.03323, 0.04039, 0.05440, 0.08623, 0.16653", \
            "0.04971, 0.06263, 0.08078, 0.11260, 0.19307", \
            "0.07229, 0.09477, 0.12672, 0.17614, 0.26044", \
            "0.10021, 0.13600, 0.18883, 0.27297, 0.40701"\
          );
        }
        rise_transition (delay_x4) {
          values ( \
            "0.01335, 0.02284, 0.04182, 0.08611, 0.20001", \
            "0.01619, 0.02365, 0.04182, 0.08611, 0.20001", \
            "0.03054, 0.03796, 0.04992, 0.08737, 0.20001", \
            "0.05568, 0.06864, 0.08670, 0.11597, 0.20635", \
            "0.09720, 0.11962, 0.15127, 0.19937, 0.27773"\
          );
        }
        cell_fall (delay_x4) {
          values ( \
            "0.01787, 0.02375, 0.03454, 0.05878, 0.12043", \
            "0.03023, 0.03649, 0.04743, 0.07203, 0.13399", \
            "0.04586, 0.05731, 0.07333, 0.09916, 0.16130", \
            "0.06768, 0.08783, 0.11633, 0.16018, 0.23039", \
            "0.09440, 0.12733, 0.17531, 0.25085, 0.37006"\
          );
        }
        fall_transition (delay_x4) {
          values ( \
            "0.00943, 0.01626, 0.02994, 0.06184, 0.14388", \
            "0.01283, 0.01764, 0.02994, 0.06184, 0.14388", \
            "0.02553, 0.03139, 0.03990, 0.06449, 0.14388", \
            "0.04950, 0.06010, 0.07452, 0.09703, 0.15471", \
            "0.09085, 0.11004, 0.13611, 0.17459, 0.23495"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_x4) {
          values ( \
            "0.00516, 0.00568, 0.00606, 0.00630, 0.00642", \
            "0.00444, 0.00482, 0.00530, 0.00580, 0.00618", \
            "0.00435, 0.00450, 0.00480, 0.00528, 0.00582", \
            "0.00497, 0.00488, 0.00486, 0.00500, 0.00540", \
            "0.00718, 0.00677, 0.00632, 0.00587, 0.00562"\
          );
        }
        fall_power (power_x4) {
          values ( \
            "0.00516, 0.00568, 0.00606, 0.00630, 0.00642", \
            "0.00444, 0.00482, 0.00530, 0.00580, 0.00618", \
            "0.00435, 0.00450, 0.00480, 0.00528, 0.00582", \
            "0.00497, 0.00488, 0.00486, 0.00500, 0.00540", \
            "0.00718, 0.00677, 0.00632, 0.00587, 0.00562"\
          );
        }
      }
    }
  }
  cell (fascil_buf_x1) {
    area : 18.144;
    cell_leakage_power : 0.6060;
    leakage_power () {
      when : "!A";
      value : 0.6083;
    }
    leakage_power () {
      when : "A";
      value : 0.6037;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00440;
      rise_capacitance : 0.00440;
      fall_capacitance : 0.00440;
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
            "0.06922, 0.07737, 0.09196, 0.12345, 0.20177", \
            "0.08200, 0.09007, 0.10455, 0.13607, 0.21452", \
            "0.10899, 0.11690, 0.13123, 0.16274, 0.24142", \
            "0.16342, 0.17211, 0.18695, 0.21867, 0.29724", \
            "0.24156, 0.25299, 0.27043, 0.30330, 0.38201"\
          );
        }
        rise_transition (delay_x1) {
          values ( \
            "0.02268, 0.03131, 0.04913, 0.09180, 0.20276", \
            "0.02270, 0.03133, 0.04915, 0.09181, 0.20276", \
            "0.02294, 0.03151, 0.04924, 0.09183, 0.20276", \
            "0.02893, 0.03626, 0.05238, 0.09312, 0.20294", \
            "0.04358, 0.05003, 0.06315, 0.09920, 0.20573"\
          );
        }
        cell_fall (delay_x1) {
          values ( \
            "0.07650, 0.08458, 0.09818, 0.12589, 0.19290", \
            "0.08886, 0.09686, 0.11043, 0.13819, 0.20527", \
            "0.11521, 0.12310, 0.13661, 0.16446, 0.23176", \
            "0.16895, 0.17768, 0.19209, 0.22085, 0.28834", \
            "0.24314, 0.25417, 0.27111, 0.30197, 0.37084"\
          );
        }
        fall_transition (delay_x1) {
          values ( \
            "0.02246, 0.02949, 0.04351, 0.07678, 0.16439", \
            "0.02249, 0.02953, 0.04354, 0.07678, 0.16439", \
            "0.02272, 0.02976, 0.04370, 0.07684, 0.16439", \
            "0.02861, 0.03498, 0.04792, 0.07920, 0.16489", \
            "0.04244, 0.04826, 0.05946, 0.08762, 0.16996"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_x1) {
          values ( \
            "0.00630, 0.00642, 0.00656, 0.00668, 0.00674", \
            "0.00607, 0.00618, 0.00631, 0.00643, 0.00650", \
            "0.00586, 0.00595, 0.00606, 0.00619, 0.00630", \
            "0.00581, 0.00586, 0.00595, 0.00608, 0.00621", \
            "0.00614, 0.00616, 0.00622, 0.00631, 0.00645"\
          );
        }
        fall_power (power_x1) {
          values ( \
            "0.00630, 0.00642, 0.00656, 0.00668, 0.00674", \
            "0.00607, 0.00618, 0.00631, 0.00643, 0.00650", \
            "0.00586, 0.00595, 0.00606, 0.00619, 0.00630", \
            "0.00581, 0.00586, 0.00595, 0.00608, 0.00621", \
            "0.00614, 0.00616, 0.00622, 0.00631, 0.00645"\
          );
        }
      }
    }
  }
  cell (fascil_buf_x4) {
    area : 21.7728;
    cell_leakage_power : 1.8949;
    leakage_power () {
      when : "!A";
      value : 2.1984;
    }
    leakage_power () {
      when : "A";
      value : 1.5915;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00793;
      rise_capacitance : 0.00793;
      fall_capacitance : 0.00793;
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
            "0.07207, 0.08144, 0.09713, 0.12992, 0.21056", \
            "0.08496, 0.09430, 0.10991, 0.14268, 0.22340", \
            "0.11188, 0.12108, 0.13652, 0.16919, 0.25004", \
            "0.16905, 0.17937, 0.19545, 0.22812, 0.30869", \
            "0.25091, 0.26487, 0.28462, 0.31925, 0.39965"\
          );
        }
        rise_transition (delay_x4) {
          values ( \
            "0.02202, 0.03049, 0.04813, 0.09122, 0.20457", \
            "0.02202, 0.03050, 0.04815, 0.09122, 0.20457", \
            "0.02218, 0.03066, 0.04825, 0.09125, 0.20457", \
            "0.02939, 0.03644, 0.05190, 0.09257, 0.20467", \
            "0.04662, 0.05347, 0.06624, 0.10106, 0.20800"\
          );
        }
        cell_fall (delay_x4) {
          values ( \
            "0.08525, 0.09483, 0.10964, 0.13751, 0.20123", \
            "0.09760, 0.10713, 0.12190, 0.14979, 0.21355", \
            "0.12393, 0.13335, 0.14801, 0.17590, 0.23978", \
            "0.18353, 0.19374, 0.20916, 0.23749, 0.30148", \
            "0.27036, 0.28357, 0.30239, 0.33410, 0.39995"\
          );
        }
        fall_transition (delay_x4) {
          values ( \
            "0.02396, 0.03074, 0.04365, 0.07375, 0.15355", \
            "0.02397, 0.03075, 0.04368, 0.07376, 0.15356", \
            "0.02405, 0.03089, 0.04381, 0.07383, 0.15357", \
            "0.03009, 0.03608, 0.04759, 0.07573, 0.15395", \
            "0.04733, 0.05310, 0.06332, 0.08795, 0.16078"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_x4) {
          values ( \
            "0.01707, 0.01750, 0.01807, 0.01862, 0.01895", \
            "0.01670, 0.01711, 0.01763, 0.01818, 0.01856", \
            "0.01634, 0.01666, 0.01709, 0.01761, 0.01808", \
            "0.01628, 0.01644, 0.01674, 0.01719, 0.01772", \
            "0.01723, 0.01720, 0.01731, 0.01759, 0.01807"\
          );
        }
        fall_power (power_x4) {
          values ( \
            "0.01707, 0.01750, 0.01807, 0.01862, 0.01895", \
            "0.01670, 0.01711, 0.01763, 0.01818, 0.01856", \
            "0.01634, 0.01666, 0.01709, 0.01761, 0.01808", \
            "0.01628, 0.01644, 0.01674, 0.01719, 0.01772", \
            "0.01723, 0.01720, 0.01731, 0.01759, 0.01807"\
          );
        }
      }
    }
  }
  cell (fascil_tiehi) {
    area : 14.5152;
    cell_leakage_power : 0.0061;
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
    cell_leakage_power : 0.0041;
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
    cell_leakage_power : 1.7098;
    leakage_power () {
      when : "!D&CLK";
      value : 1.5440;
    }
    leakage_power () {
      when : "D&CLK";
      value : 1.9650;
    }
    leakage_power () {
      when : "D&!CLK&Q";
      value : 1.6812;
    }
    leakage_power () {
      when : "!D&!CLK&Q";
      value : 1.7229;
    }
    leakage_power () {
      when : "!D&!CLK&!Q";
      value : 1.2552;
    }
    leakage_power () {
      when : "D&!CLK&!Q";
      value : 2.0907;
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
      capacitance : 0.00407;
      rise_capacitance : 0.00407;
      fall_capacitance : 0.00407;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          values ( \
            "0.13867, 0.17871, 0.35938", \
            "0.16309, 0.20215, 0.37793", \
            "0.29004, 0.32715, 0.48535"\
          );
        }
        fall_constraint (constraint) {
          values ( \
            "0.16309, 0.20215, 0.38281", \
            "0.13477, 0.17383, 0.35254", \
            "0.12793, 0.16504, 0.31543"\
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ( \
            "-0.08887, -0.12891, -0.28809", \
            "-0.11816, -0.15723, -0.31055", \
            "-0.19336, -0.22852, -0.37207"\
          );
        }
        fall_constraint (constraint) {
          values ( \
            "-0.10645, -0.14453, -0.31836", \
            "-0.09473, -0.13281, -0.29688", \
            "-0.08691, -0.12305, -0.26270"\
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive) {
          values ( \
            "0.00249, 0.00229, 0.00221, 0.00227, 0.00265"\
          );
        }
        fall_power (passive) {
          values ( \
            "0.00249, 0.00229, 0.00221, 0.00227, 0.00265"\
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00732;
      rise_capacitance : 0.00892;
      fall_capacitance : 0.00572;
      max_transition : 0.6;
      internal_power () {
        rise_power (passive) {
          values ( \
            "0.00372, 0.00348, 0.00335, 0.00337, 0.00369"\
          );
        }
        fall_power (passive) {
          values ( \
            "0.00372, 0.00348, 0.00335, 0.00337, 0.00369"\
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
            "0.14348, 0.15689, 0.17910, 0.22072, 0.31010", \
            "0.15662, 0.17002, 0.19223, 0.23385, 0.32324", \
            "0.18322, 0.19661, 0.21876, 0.26032, 0.34971", \
            "0.24690, 0.26023, 0.28229, 0.32375, 0.41312", \
            "0.36031, 0.37591, 0.40067, 0.44455, 0.53518"\
          );
        }
        rise_transition (delay_x1) {
          values ( \
            "0.03987, 0.05092, 0.07124, 0.11315, 0.22920", \
            "0.03987, 0.05093, 0.07125, 0.11316, 0.22921", \
            "0.03988, 0.05095, 0.07129, 0.11321, 0.22922", \
            "0.04044, 0.05144, 0.07168, 0.11347, 0.22929", \
            "0.05054, 0.06153, 0.08075, 0.11984, 0.23174"\
          );
        }
        cell_fall (delay_x1) {
          values ( \
            "0.18034, 0.19583, 0.22072, 0.26357, 0.34121", \
            "0.19312, 0.20861, 0.23350, 0.27635, 0.35401", \
            "0.21902, 0.23448, 0.25932, 0.30216, 0.37985", \
            "0.28117, 0.29654, 0.32127, 0.36405, 0.44182", \
            "0.39529, 0.41229, 0.43908, 0.48392, 0.56332"\
          );
        }
        fall_transition (delay_x1) {
          values ( \
            "0.04859, 0.05959, 0.07754, 0.10760, 0.18329", \
            "0.04859, 0.05959, 0.07755, 0.10761, 0.18329", \
            "0.04860, 0.05962, 0.07760, 0.10768, 0.18331", \
            "0.04885, 0.05991, 0.07791, 0.10797, 0.18344", \
            "0.05740, 0.06851, 0.08585, 0.11412, 0.18666"\
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_x1) {
          values ( \
            "0.12438, 0.13791, 0.16030, 0.20202, 0.29134", \
            "0.13588, 0.14940, 0.17177, 0.21347, 0.30283", \
            "0.16032, 0.17378, 0.19601, 0.23761, 0.32701", \
            "0.22101, 0.23463, 0.25694, 0.29853, 0.38798", \
            "0.31883, 0.33683, 0.36424, 0.40995, 0.50174"\
          );
        }
        rise_transition (delay_x1) {
          values ( \
            "0.03962, 0.05065, 0.07095, 0.11294, 0.22915", \
            "0.03960, 0.05063, 0.07096, 0.11294, 0.22915", \
            "0.03955, 0.05064, 0.07103, 0.11304, 0.22917", \
            "0.04248, 0.05285, 0.07238, 0.11371, 0.22935", \
            "0.06050, 0.07136, 0.08895, 0.12492, 0.23407"\
          );
        }
        cell_fall (delay_x1) {
          values ( \
            "0.17803, 0.19348, 0.21828, 0.26104, 0.33869", \
            "0.19166, 0.20711, 0.23191, 0.27466, 0.35231", \
            "0.21900, 0.23446, 0.25927, 0.30202, 0.37964", \
            "0.28000, 0.29546, 0.32025, 0.36299, 0.44062", \
            "0.37289, 0.38811, 0.41251, 0.45461, 0.53119"\
          );
        }
        fall_transition (delay_x1) {
          values ( \
            "0.04856, 0.05960, 0.07761, 0.10773, 0.18334", \
            "0.04856, 0.05959, 0.07760, 0.10773, 0.18335", \
            "0.04856, 0.05958, 0.07758, 0.10772, 0.18335", \
            "0.04847, 0.05951, 0.07755, 0.10775, 0.18338", \
            "0.04791, 0.05877, 0.07652, 0.10619, 0.18174"\
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_x1) {
          values ( \
            "0.01674, 0.01678, 0.01686, 0.01699, 0.01712", \
            "0.01662, 0.01667, 0.01675, 0.01687, 0.01701", \
            "0.01654, 0.01659, 0.01666, 0.01678, 0.01691", \
            "0.01649, 0.01652, 0.01658, 0.01667, 0.01680", \
            "0.01671, 0.01671, 0.01674, 0.01679, 0.01690"\
          );
        }
        fall_power (power_x1) {
          values ( \
            "0.01674, 0.01678, 0.01686, 0.01699, 0.01712", \
            "0.01662, 0.01667, 0.01675, 0.01687, 0.01701", \
            "0.01654, 0.01659, 0.01666, 0.01678, 0.01691", \
            "0.01649, 0.01652, 0.01658, 0.01667, 0.01680", \
            "0.01671, 0.01671, 0.01674, 0.01679, 0.01690"\
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_x1) {
          values ( \
            "0.01188, 0.01195, 0.01205, 0.01220, 0.01232", \
            "0.01154, 0.01161, 0.01171, 0.01186, 0.01198", \
            "0.01125, 0.01131, 0.01140, 0.01153, 0.01166", \
            "0.01109, 0.01113, 0.01119, 0.01129, 0.01142", \
            "0.01164, 0.01165, 0.01168, 0.01174, 0.01185"\
          );
        }
        fall_power (power_x1) {
          values ( \
            "0.01667, 0.01670, 0.01677, 0.01687, 0.01700", \
            "0.01663, 0.01667, 0.01673, 0.01684, 0.01697", \
            "0.01673, 0.01677, 0.01684, 0.01694, 0.01707", \
            "0.01704, 0.01708, 0.01715, 0.01725, 0.01737", \
            "0.01779, 0.01783, 0.01789, 0.01798, 0.01810"\
          );
        }
      }
    }
  }
  cell (fascil_dff_x1) {
    area : 54.432;
    cell_leakage_power : 2.6099;
    leakage_power () {
      when : "!D&CLK&!Q";
      value : 2.5348;
    }
    leakage_power () {
      when : "D&CLK&!Q";
      value : 3.3699;
    }
    leakage_power () {
      when : "D&!CLK&!Q";
      value : 3.3007;
    }
    leakage_power () {
      when : "!D&!CLK&!Q";
      value : 2.2510;
    }
    leakage_power () {
      when : "D&CLK&Q";
      value : 2.5302;
    }
    leakage_power () {
      when : "!D&CLK&Q";
      value : 2.5723;
    }
    leakage_power () {
      when : "!D&!CLK&Q";
      value : 2.0738;
    }
    leakage_power () {
      when : "D&!CLK&Q";
      value : 2.2464;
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
      capacitance : 0.00408;
      rise_capacitance : 0.00408;
      fall_capacitance : 0.00408;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
            "0.16406, 0.20312, 0.37500", \
            "0.12891, 0.16797, 0.34180", \
            "0.03516, 0.07520, 0.22559"\
          );
        }
        fall_constraint (constraint) {
          values ( \
            "0.20020, 0.23926, 0.41406", \
            "0.19336, 0.23242, 0.40527", \
            "0.31055, 0.34863, 0.50781"\
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
            "-0.13379, -0.17285, -0.34570", \
            "-0.10156, -0.14062, -0.31152", \
            "-0.02246, -0.06250, -0.20996"\
          );
        }
        fall_constraint (constraint) {
          values ( \
            "-0.15332, -0.19238, -0.36328", \
            "-0.16406, -0.20312, -0.36914", \
            "-0.26074, -0.29883, -0.45312"\
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive) {
          values ( \
            "0.01407, 0.01393, 0.01383, 0.01376, 0.01393"\
          );
        }
        fall_power (passive) {
          values ( \
            "0.01407, 0.01393, 0.01383, 0.01376, 0.01393"\
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.01066;
      rise_capacitance : 0.00900;
      fall_capacitance : 0.01231;
      max_transition : 0.6;
      internal_power () {
        rise_power (passive) {
          values ( \
            "0.00569, 0.00543, 0.00526, 0.00523, 0.00547"\
          );
        }
        fall_power (passive) {
          values ( \
            "0.00569, 0.00543, 0.00526, 0.00523, 0.00547"\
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
            "0.25629, 0.26758, 0.28659, 0.32395, 0.41209", \
            "0.26949, 0.28077, 0.29978, 0.33715, 0.42529", \
            "0.29739, 0.30867, 0.32768, 0.36505, 0.45319", \
            "0.36515, 0.37644, 0.39545, 0.43282, 0.52096", \
            "0.47619, 0.48741, 0.50635, 0.54362, 0.63175"\
          );
        }
        rise_transition (delay_x1) {
          values ( \
            "0.03339, 0.04314, 0.06177, 0.10559, 0.22565", \
            "0.03339, 0.04314, 0.06177, 0.10559, 0.22565", \
            "0.03338, 0.04314, 0.06177, 0.10559, 0.22565", \
            "0.03338, 0.04314, 0.06177, 0.10559, 0.22565", \
            "0.03313, 0.04289, 0.06152, 0.10542, 0.22561"\
          );
        }
        cell_fall (delay_x1) {
          values ( \
            "0.18348, 0.19474, 0.21332, 0.24638, 0.31562", \
            "0.19576, 0.20702, 0.22560, 0.25866, 0.32791", \
            "0.22149, 0.23275, 0.25132, 0.28437, 0.35362", \
            "0.28080, 0.29203, 0.31059, 0.34364, 0.41293", \
            "0.37354, 0.38493, 0.40363, 0.43686, 0.50626"\
          );
        }
        fall_transition (delay_x1) {
          values ( \
            "0.03210, 0.04102, 0.05601, 0.08603, 0.16713", \
            "0.03213, 0.04105, 0.05603, 0.08604, 0.16713", \
            "0.03216, 0.04108, 0.05606, 0.08606, 0.16714", \
            "0.03228, 0.04120, 0.05616, 0.08613, 0.16715", \
            "0.03341, 0.04225, 0.05705, 0.08667, 0.16735"\
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_x1) {
          values ( \
            "0.01793, 0.01799, 0.01807, 0.01820, 0.01834", \
            "0.01789, 0.01794, 0.01803, 0.01816, 0.01830", \
            "0.01798, 0.01804, 0.01813, 0.01825, 0.01839", \
            "0.01834, 0.01839, 0.01848, 0.01861, 0.01875", \
            "0.01914, 0.01920, 0.01929, 0.01941, 0.01955"\
          );
        }
        fall_power (power_x1) {
          values ( \
            "0.01297, 0.01305, 0.01318, 0.01332, 0.01344", \
            "0.01255, 0.01263, 0.01275, 0.01290, 0.01301", \
            "0.01213, 0.01221, 0.01233, 0.01247, 0.01258", \
            "0.01187, 0.01195, 0.01206, 0.01220, 0.01232", \
            "0.01234, 0.01240, 0.01250, 0.01263, 0.01276"\
          );
        }
      }
    }
  }
}
