/* Case of the Liberty reader and the verilog command: a typical corner laid out as the characteriser writes it,
   with made-up table entries that differ from one another */
library (amber_a8t_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (inv_x1) {
    area : 4.8384;
    cell_leakage_power : 52;
    leakage_power () { value : 61; when : "A"; }
    leakage_power () { value : 43; when : "!A"; }
    pin (A) { direction : input; capacitance : 0.0021; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.01901, 0.10637, 0.16721, 0.26783, 0.43631, 0.71711, 1.18511", \
"0.03539, 0.12275, 0.18359, 0.28421, 0.45269, 0.73349, 1.20149", \
"0.05164, 0.13900, 0.19984, 0.30046, 0.46894, 0.74974, 1.21774", \
"0.08427, 0.17163, 0.23247, 0.33309, 0.50157, 0.78237, 1.25037", \
"0.14967, 0.23703, 0.29787, 0.39849, 0.56697, 0.84777, 1.31577", \
"0.28033, 0.36769, 0.42853, 0.52915, 0.69763, 0.97843, 1.44643", \
"0.54165, 0.62901, 0.68985, 0.79047, 0.95895, 1.23975, 1.70775" );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.02431, 0.17663, 0.28271, 0.45815, 0.75191, 1.24151, 2.05751", \
"0.05161, 0.20393, 0.31001, 0.48545, 0.77921, 1.26881, 2.08481", \
"0.07870, 0.23102, 0.33710, 0.51254, 0.80630, 1.29590, 2.11190", \
"0.13309, 0.28541, 0.39149, 0.56693, 0.86069, 1.35029, 2.16629", \
"0.24208, 0.39440, 0.50048, 0.67592, 0.96968, 1.45928, 2.27528", \
"0.45985, 0.61217, 0.71825, 0.89369, 1.18745, 1.67705, 2.49305", \
"0.89539, 1.04771, 1.15379, 1.32923, 1.62299, 2.11259, 2.92859" );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.01516, 0.07340, 0.11396, 0.18104, 0.29336, 0.48056, 0.79256", \
"0.02842, 0.08666, 0.12722, 0.19430, 0.30662, 0.49382, 0.80582", \
"0.04158, 0.09982, 0.14038, 0.20746, 0.31978, 0.50698, 0.81898", \
"0.06800, 0.12624, 0.16680, 0.23388, 0.34620, 0.53340, 0.84540", \
"0.12094, 0.17918, 0.21974, 0.28682, 0.39914, 0.58634, 0.89834", \
"0.22671, 0.28495, 0.32551, 0.39259, 0.50491, 0.69211, 1.00411", \
"0.43826, 0.49650, 0.53706, 0.60414, 0.71646, 0.90366, 1.21566" );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.01891, 0.12419, 0.19751, 0.31877, 0.52181, 0.86021, 1.42421", \
"0.04075, 0.14603, 0.21935, 0.34061, 0.54365, 0.88205, 1.44605", \
"0.06242, 0.16770, 0.24102, 0.36228, 0.56532, 0.90372, 1.46772", \
"0.10593, 0.21121, 0.28453, 0.40579, 0.60883, 0.94723, 1.51123", \
"0.19312, 0.29840, 0.37172, 0.49298, 0.69602, 1.03442, 1.59842", \
"0.36734, 0.47262, 0.54594, 0.66720, 0.87024, 1.20864, 1.77264", \
"0.71577, 0.82105, 0.89437, 1.01563, 1.21867, 1.55707, 2.12107" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          values ( \
"0.00210, 0.00240, 0.00270, 0.00300, 0.00330, 0.00360, 0.00390", \
"0.00250, 0.00280, 0.00310, 0.00340, 0.00370, 0.00400, 0.00430", \
"0.00290, 0.00320, 0.00350, 0.00380, 0.00410, 0.00440, 0.00470", \
"0.00330, 0.00360, 0.00390, 0.00420, 0.00450, 0.00480, 0.00510", \
"0.00370, 0.00400, 0.00430, 0.00460, 0.00490, 0.00520, 0.00550", \
"0.00410, 0.00440, 0.00470, 0.00500, 0.00530, 0.00560, 0.00590", \
"0.00450, 0.00480, 0.00510, 0.00540, 0.00570, 0.00600, 0.00630" );
        }
        fall_power (power_7x7) {
          values ( \
"0.00170, 0.00200, 0.00230, 0.00260, 0.00290, 0.00320, 0.00350", \
"0.00200, 0.00230, 0.00260, 0.00290, 0.00320, 0.00350, 0.00380", \
"0.00230, 0.00260, 0.00290, 0.00320, 0.00350, 0.00380, 0.00410", \
"0.00260, 0.00290, 0.00320, 0.00350, 0.00380, 0.00410, 0.00440", \
"0.00290, 0.00320, 0.00350, 0.00380, 0.00410, 0.00440, 0.00470", \
"0.00320, 0.00350, 0.00380, 0.00410, 0.00440, 0.00470, 0.00500", \
"0.00350, 0.00380, 0.00410, 0.00440, 0.00470, 0.00500, 0.00530" );
        }
      }
    }
  }
  cell (nand2_x1) {
    area : 6.4512;
    cell_leakage_power : 71;
    pin (A) { direction : input; capacitance : 0.0023; }
    pin (B) { direction : input; capacitance : 0.0024; }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.02091, 0.10827, 0.16911, 0.26973, 0.43821, 0.71901, 1.18701", \
"0.03729, 0.12465, 0.18549, 0.28611, 0.45459, 0.73539, 1.20339", \
"0.05354, 0.14090, 0.20174, 0.30236, 0.47084, 0.75164, 1.21964", \
"0.08617, 0.17353, 0.23437, 0.33499, 0.50347, 0.78427, 1.25227", \
"0.15157, 0.23893, 0.29977, 0.40039, 0.56887, 0.84967, 1.31767", \
"0.28223, 0.36959, 0.43043, 0.53105, 0.69953, 0.98033, 1.44833", \
"0.54355, 0.63091, 0.69175, 0.79237, 0.96085, 1.24165, 1.70965" );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.02431, 0.17663, 0.28271, 0.45815, 0.75191, 1.24151, 2.05751", \
"0.05161, 0.20393, 0.31001, 0.48545, 0.77921, 1.26881, 2.08481", \
"0.07870, 0.23102, 0.33710, 0.51254, 0.80630, 1.29590, 2.11190", \
"0.13309, 0.28541, 0.39149, 0.56693, 0.86069, 1.35029, 2.16629", \
"0.24208, 0.39440, 0.50048, 0.67592, 0.96968, 1.45928, 2.27528", \
"0.45985, 0.61217, 0.71825, 0.89369, 1.18745, 1.67705, 2.49305", \
"0.89539, 1.04771, 1.15379, 1.32923, 1.62299, 2.11259, 2.92859" );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.02146, 0.07970, 0.12026, 0.18734, 0.29966, 0.48686, 0.79886", \
"0.03472, 0.09296, 0.13352, 0.20060, 0.31292, 0.50012, 0.81212", \
"0.04788, 0.10612, 0.14668, 0.21376, 0.32608, 0.51328, 0.82528", \
"0.07430, 0.13254, 0.17310, 0.24018, 0.35250, 0.53970, 0.85170", \
"0.12724, 0.18548, 0.22604, 0.29312, 0.40544, 0.59264, 0.90464", \
"0.23301, 0.29125, 0.33181, 0.39889, 0.51121, 0.69841, 1.01041", \
"0.44456, 0.50280, 0.54336, 0.61044, 0.72276, 0.90996, 1.22196" );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.01891, 0.12419, 0.19751, 0.31877, 0.52181, 0.86021, 1.42421", \
"0.04075, 0.14603, 0.21935, 0.34061, 0.54365, 0.88205, 1.44605", \
"0.06242, 0.16770, 0.24102, 0.36228, 0.56532, 0.90372, 1.46772", \
"0.10593, 0.21121, 0.28453, 0.40579, 0.60883, 0.94723, 1.51123", \
"0.19312, 0.29840, 0.37172, 0.49298, 0.69602, 1.03442, 1.59842", \
"0.36734, 0.47262, 0.54594, 0.66720, 0.87024, 1.20864, 1.77264", \
"0.71577, 0.82105, 0.89437, 1.01563, 1.21867, 1.55707, 2.12107" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.02161, 0.10897, 0.16981, 0.27043, 0.43891, 0.71971, 1.18771", \
"0.03799, 0.12535, 0.18619, 0.28681, 0.45529, 0.73609, 1.20409", \
"0.05424, 0.14160, 0.20244, 0.30306, 0.47154, 0.75234, 1.22034", \
"0.08687, 0.17423, 0.23507, 0.33569, 0.50417, 0.78497, 1.25297", \
"0.15227, 0.23963, 0.30047, 0.40109, 0.56957, 0.85037, 1.31837", \
"0.28293, 0.37029, 0.43113, 0.53175, 0.70023, 0.98103, 1.44903", \
"0.54425, 0.63161, 0.69245, 0.79307, 0.96155, 1.24235, 1.71035" );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.02431, 0.17663, 0.28271, 0.45815, 0.75191, 1.24151, 2.05751", \
"0.05161, 0.20393, 0.31001, 0.48545, 0.77921, 1.26881, 2.08481", \
"0.07870, 0.23102, 0.33710, 0.51254, 0.80630, 1.29590, 2.11190", \
"0.13309, 0.28541, 0.39149, 0.56693, 0.86069, 1.35029, 2.16629", \
"0.24208, 0.39440, 0.50048, 0.67592, 0.96968, 1.45928, 2.27528", \
"0.45985, 0.61217, 0.71825, 0.89369, 1.18745, 1.67705, 2.49305", \
"0.89539, 1.04771, 1.15379, 1.32923, 1.62299, 2.11259, 2.92859" );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.02066, 0.07890, 0.11946, 0.18654, 0.29886, 0.48606, 0.79806", \
"0.03392, 0.09216, 0.13272, 0.19980, 0.31212, 0.49932, 0.81132", \
"0.04708, 0.10532, 0.14588, 0.21296, 0.32528, 0.51248, 0.82448", \
"0.07350, 0.13174, 0.17230, 0.23938, 0.35170, 0.53890, 0.85090", \
"0.12644, 0.18468, 0.22524, 0.29232, 0.40464, 0.59184, 0.90384", \
"0.23221, 0.29045, 0.33101, 0.39809, 0.51041, 0.69761, 1.00961", \
"0.44376, 0.50200, 0.54256, 0.60964, 0.72196, 0.90916, 1.22116" );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.01891, 0.12419, 0.19751, 0.31877, 0.52181, 0.86021, 1.42421", \
"0.04075, 0.14603, 0.21935, 0.34061, 0.54365, 0.88205, 1.44605", \
"0.06242, 0.16770, 0.24102, 0.36228, 0.56532, 0.90372, 1.46772", \
"0.10593, 0.21121, 0.28453, 0.40579, 0.60883, 0.94723, 1.51123", \
"0.19312, 0.29840, 0.37172, 0.49298, 0.69602, 1.03442, 1.59842", \
"0.36734, 0.47262, 0.54594, 0.66720, 0.87024, 1.20864, 1.77264", \
"0.71577, 0.82105, 0.89437, 1.01563, 1.21867, 1.55707, 2.12107" );
        }
      }
    }
  }
  cell (buf_x2) {
    area : 8.064;
    cell_leakage_power : 96;
    leakage_power () { value : 104; when : "A"; }
    leakage_power () { value : 88; when : "!A"; }
    pin (A) { direction : input; capacitance : 0.0022; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.05115, 0.09438, 0.12449, 0.17428, 0.25766, 0.39662, 0.62822", \
"0.06753, 0.11076, 0.14087, 0.19066, 0.27404, 0.41300, 0.64460", \
"0.08378, 0.12701, 0.15712, 0.20691, 0.29029, 0.42925, 0.66085", \
"0.11641, 0.15965, 0.18975, 0.23955, 0.32292, 0.46188, 0.69348", \
"0.18181, 0.22504, 0.25515, 0.30494, 0.38832, 0.52728, 0.75888", \
"0.31247, 0.35570, 0.38581, 0.43560, 0.51898, 0.65794, 0.88954", \
"0.57379, 0.61703, 0.64713, 0.69693, 0.78030, 0.91926, 1.15086" );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.02224, 0.10311, 0.15942, 0.25256, 0.40851, 0.66843, 1.10163", \
"0.02770, 0.10857, 0.16488, 0.25802, 0.41397, 0.67389, 1.10709", \
"0.03312, 0.11398, 0.17030, 0.26344, 0.41939, 0.67931, 1.11251", \
"0.04400, 0.12486, 0.18118, 0.27432, 0.43027, 0.69019, 1.12339", \
"0.06580, 0.14666, 0.20298, 0.29611, 0.45207, 0.71199, 1.14519", \
"0.10935, 0.19021, 0.24653, 0.33967, 0.49562, 0.75554, 1.18874", \
"0.19646, 0.27732, 0.33364, 0.42678, 0.58273, 0.84265, 1.27585" );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.05838, 0.09130, 0.11424, 0.15216, 0.21567, 0.32151, 0.49791", \
"0.07866, 0.11158, 0.13452, 0.17244, 0.23595, 0.34179, 0.51819", \
"0.09878, 0.13171, 0.15464, 0.19257, 0.25607, 0.36191, 0.53831", \
"0.13918, 0.17211, 0.19504, 0.23297, 0.29647, 0.40231, 0.57871", \
"0.22015, 0.25308, 0.27601, 0.31393, 0.37744, 0.48328, 0.65968", \
"0.38192, 0.41485, 0.43778, 0.47571, 0.53921, 0.64505, 0.82145", \
"0.70546, 0.73839, 0.76132, 0.79925, 0.86275, 0.96859, 1.14499" );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.01770, 0.07549, 0.11574, 0.18230, 0.29376, 0.47952, 0.78912", \
"0.02160, 0.07939, 0.11964, 0.18620, 0.29766, 0.48342, 0.79302", \
"0.02547, 0.08326, 0.12351, 0.19007, 0.30153, 0.48729, 0.79689", \
"0.03324, 0.09103, 0.13128, 0.19784, 0.30930, 0.49506, 0.80466", \
"0.04881, 0.10660, 0.14685, 0.21341, 0.32487, 0.51063, 0.82023", \
"0.07992, 0.13771, 0.17796, 0.24452, 0.35598, 0.54174, 0.85134", \
"0.14214, 0.19993, 0.24018, 0.30674, 0.41820, 0.60396, 0.91356" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          values ( \
"0.00616, 0.00620, 0.00623, 0.00627, 0.00634, 0.00647, 0.00667", \
"0.00632, 0.00636, 0.00639, 0.00643, 0.00651, 0.00663, 0.00683", \
"0.00649, 0.00653, 0.00655, 0.00660, 0.00667, 0.00679, 0.00700", \
"0.00681, 0.00685, 0.00688, 0.00692, 0.00700, 0.00712, 0.00732", \
"0.00747, 0.00751, 0.00753, 0.00758, 0.00765, 0.00777, 0.00798", \
"0.00877, 0.00881, 0.00884, 0.00888, 0.00896, 0.00908, 0.00928", \
"0.01139, 0.01143, 0.01145, 0.01150, 0.01157, 0.01169, 0.01190" );
        }
        fall_power (power_7x7) {
          values ( \
"0.00591, 0.00594, 0.00596, 0.00599, 0.00605, 0.00614, 0.00630", \
"0.00605, 0.00608, 0.00610, 0.00614, 0.00619, 0.00629, 0.00644", \
"0.00620, 0.00623, 0.00625, 0.00628, 0.00634, 0.00643, 0.00659", \
"0.00650, 0.00653, 0.00655, 0.00658, 0.00664, 0.00673, 0.00689", \
"0.00709, 0.00712, 0.00714, 0.00717, 0.00723, 0.00732, 0.00748", \
"0.00827, 0.00830, 0.00832, 0.00835, 0.00841, 0.00850, 0.00866", \
"0.01064, 0.01066, 0.01068, 0.01072, 0.01077, 0.01087, 0.01102" );
        }
      }
    }
  }
  cell (tiehi) {
    area : 4.8384;
    cell_leakage_power : 12;
    pin (L_HI) { direction : output; function : "1"; }
  }
  cell (tielo) {
    area : 4.8384;
    cell_leakage_power : 11;
    pin (L_LO) { direction : output; function : "0"; }
  }
  cell (mutex2_fc) {
    area : 25.8048;
    cell_leakage_power : 104;
    statetable ("R0 R1", "W0 W1") {
      table : "L L : - - : L L, \
               H L : - - : H L, \
               L H : - - : L H, \
               H H : L L : H L, \
               H H : H L : H L, \
               H H : L H : L H";
    }
    pin (W0) { direction : internal; internal_node : "W0"; }
    pin (W1) { direction : internal; internal_node : "W1"; }
    pin (R0) { direction : input; capacitance : 0.0022; }
    pin (R1) { direction : input; capacitance : 0.0022; }
    pin (G0) {
      direction : output;
      state_function : "W0";
      timing () {
        related_pin : "R0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.04911, 0.13647, 0.19731, 0.29793, 0.46641, 0.74721, 1.21521", \
"0.06549, 0.15285, 0.21369, 0.31431, 0.48279, 0.76359, 1.23159", \
"0.08174, 0.16910, 0.22994, 0.33056, 0.49904, 0.77984, 1.24784", \
"0.11437, 0.20173, 0.26257, 0.36319, 0.53167, 0.81247, 1.28047", \
"0.17977, 0.26713, 0.32797, 0.42859, 0.59707, 0.87787, 1.34587", \
"0.31043, 0.39779, 0.45863, 0.55925, 0.72773, 1.00853, 1.47653", \
"0.57175, 0.65911, 0.71995, 0.82057, 0.98905, 1.26985, 1.73785" );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.02431, 0.17663, 0.28271, 0.45815, 0.75191, 1.24151, 2.05751", \
"0.05161, 0.20393, 0.31001, 0.48545, 0.77921, 1.26881, 2.08481", \
"0.07870, 0.23102, 0.33710, 0.51254, 0.80630, 1.29590, 2.11190", \
"0.13309, 0.28541, 0.39149, 0.56693, 0.86069, 1.35029, 2.16629", \
"0.24208, 0.39440, 0.50048, 0.67592, 0.96968, 1.45928, 2.27528", \
"0.45985, 0.61217, 0.71825, 0.89369, 1.18745, 1.67705, 2.49305", \
"0.89539, 1.04771, 1.15379, 1.32923, 1.62299, 2.11259, 2.92859" );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.03446, 0.09270, 0.13326, 0.20034, 0.31266, 0.49986, 0.81186", \
"0.04772, 0.10596, 0.14652, 0.21360, 0.32592, 0.51312, 0.82512", \
"0.06088, 0.11912, 0.15968, 0.22676, 0.33908, 0.52628, 0.83828", \
"0.08730, 0.14554, 0.18610, 0.25318, 0.36550, 0.55270, 0.86470", \
"0.14024, 0.19848, 0.23904, 0.30612, 0.41844, 0.60564, 0.91764", \
"0.24601, 0.30425, 0.34481, 0.41189, 0.52421, 0.71141, 1.02341", \
"0.45756, 0.51580, 0.55636, 0.62344, 0.73576, 0.92296, 1.23496" );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.01891, 0.12419, 0.19751, 0.31877, 0.52181, 0.86021, 1.42421", \
"0.04075, 0.14603, 0.21935, 0.34061, 0.54365, 0.88205, 1.44605", \
"0.06242, 0.16770, 0.24102, 0.36228, 0.56532, 0.90372, 1.46772", \
"0.10593, 0.21121, 0.28453, 0.40579, 0.60883, 0.94723, 1.51123", \
"0.19312, 0.29840, 0.37172, 0.49298, 0.69602, 1.03442, 1.59842", \
"0.36734, 0.47262, 0.54594, 0.66720, 0.87024, 1.20864, 1.77264", \
"0.71577, 0.82105, 0.89437, 1.01563, 1.21867, 1.55707, 2.12107" );
        }
      }
      timing () {
        related_pin : "R1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.05958, 0.12902, 0.17738, 0.25736, 0.39128, 0.61448, 0.98648", \
"0.07752, 0.14696, 0.19532, 0.27530, 0.40922, 0.63242, 1.00442", \
"0.09532, 0.16476, 0.21312, 0.29310, 0.42702, 0.65022, 1.02222", \
"0.13106, 0.20050, 0.24886, 0.32884, 0.46276, 0.68596, 1.05796", \
"0.20268, 0.27212, 0.32048, 0.40046, 0.53438, 0.75758, 1.12958", \
"0.34579, 0.41523, 0.46359, 0.54357, 0.67749, 0.90069, 1.27269", \
"0.63200, 0.70144, 0.74980, 0.82978, 0.96370, 1.18690, 1.55890" );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.02467, 0.15683, 0.24887, 0.40109, 0.65597, 1.08077, 1.78877", \
"0.04885, 0.18101, 0.27305, 0.42527, 0.68015, 1.10495, 1.81295", \
"0.07284, 0.20500, 0.29704, 0.44926, 0.70414, 1.12894, 1.83694", \
"0.12101, 0.25317, 0.34521, 0.49743, 0.75231, 1.17711, 1.88511", \
"0.21755, 0.34971, 0.44175, 0.59397, 0.84885, 1.27365, 1.98165", \
"0.41043, 0.54259, 0.63463, 0.78685, 1.04173, 1.46653, 2.17453", \
"0.79619, 0.92835, 1.02039, 1.17261, 1.42749, 1.85229, 2.56029" );
        }
      }
    }
    pin (G1) {
      direction : output;
      state_function : "W1";
      timing () {
        related_pin : "R1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.04971, 0.13707, 0.19791, 0.29853, 0.46701, 0.74781, 1.21581", \
"0.06609, 0.15345, 0.21429, 0.31491, 0.48339, 0.76419, 1.23219", \
"0.08234, 0.16970, 0.23054, 0.33116, 0.49964, 0.78044, 1.24844", \
"0.11497, 0.20233, 0.26317, 0.36379, 0.53227, 0.81307, 1.28107", \
"0.18037, 0.26773, 0.32857, 0.42919, 0.59767, 0.87847, 1.34647", \
"0.31103, 0.39839, 0.45923, 0.55985, 0.72833, 1.00913, 1.47713", \
"0.57235, 0.65971, 0.72055, 0.82117, 0.98965, 1.27045, 1.73845" );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.02431, 0.17663, 0.28271, 0.45815, 0.75191, 1.24151, 2.05751", \
"0.05161, 0.20393, 0.31001, 0.48545, 0.77921, 1.26881, 2.08481", \
"0.07870, 0.23102, 0.33710, 0.51254, 0.80630, 1.29590, 2.11190", \
"0.13309, 0.28541, 0.39149, 0.56693, 0.86069, 1.35029, 2.16629", \
"0.24208, 0.39440, 0.50048, 0.67592, 0.96968, 1.45928, 2.27528", \
"0.45985, 0.61217, 0.71825, 0.89369, 1.18745, 1.67705, 2.49305", \
"0.89539, 1.04771, 1.15379, 1.32923, 1.62299, 2.11259, 2.92859" );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.03486, 0.09310, 0.13366, 0.20074, 0.31306, 0.50026, 0.81226", \
"0.04812, 0.10636, 0.14692, 0.21400, 0.32632, 0.51352, 0.82552", \
"0.06128, 0.11952, 0.16008, 0.22716, 0.33948, 0.52668, 0.83868", \
"0.08770, 0.14594, 0.18650, 0.25358, 0.36590, 0.55310, 0.86510", \
"0.14064, 0.19888, 0.23944, 0.30652, 0.41884, 0.60604, 0.91804", \
"0.24641, 0.30465, 0.34521, 0.41229, 0.52461, 0.71181, 1.02381", \
"0.45796, 0.51620, 0.55676, 0.62384, 0.73616, 0.92336, 1.23536" );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.01891, 0.12419, 0.19751, 0.31877, 0.52181, 0.86021, 1.42421", \
"0.04075, 0.14603, 0.21935, 0.34061, 0.54365, 0.88205, 1.44605", \
"0.06242, 0.16770, 0.24102, 0.36228, 0.56532, 0.90372, 1.46772", \
"0.10593, 0.21121, 0.28453, 0.40579, 0.60883, 0.94723, 1.51123", \
"0.19312, 0.29840, 0.37172, 0.49298, 0.69602, 1.03442, 1.59842", \
"0.36734, 0.47262, 0.54594, 0.66720, 0.87024, 1.20864, 1.77264", \
"0.71577, 0.82105, 0.89437, 1.01563, 1.21867, 1.55707, 2.12107" );
        }
      }
      timing () {
        related_pin : "R0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.06048, 0.12992, 0.17828, 0.25826, 0.39218, 0.61538, 0.98738", \
"0.07842, 0.14786, 0.19622, 0.27620, 0.41012, 0.63332, 1.00532", \
"0.09622, 0.16566, 0.21402, 0.29400, 0.42792, 0.65112, 1.02312", \
"0.13196, 0.20140, 0.24976, 0.32974, 0.46366, 0.68686, 1.05886", \
"0.20358, 0.27302, 0.32138, 0.40136, 0.53528, 0.75848, 1.13048", \
"0.34669, 0.41613, 0.46449, 0.54447, 0.67839, 0.90159, 1.27359", \
"0.63290, 0.70234, 0.75070, 0.83068, 0.96460, 1.18780, 1.55980" );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.02467, 0.15683, 0.24887, 0.40109, 0.65597, 1.08077, 1.78877", \
"0.04885, 0.18101, 0.27305, 0.42527, 0.68015, 1.10495, 1.81295", \
"0.07284, 0.20500, 0.29704, 0.44926, 0.70414, 1.12894, 1.83694", \
"0.12101, 0.25317, 0.34521, 0.49743, 0.75231, 1.17711, 1.88511", \
"0.21755, 0.34971, 0.44175, 0.59397, 0.84885, 1.27365, 1.98165", \
"0.41043, 0.54259, 0.63463, 0.78685, 1.04173, 1.46653, 2.17453", \
"0.79619, 0.92835, 1.02039, 1.17261, 1.42749, 1.85229, 2.56029" );
        }
      }
    }
  }
  cell (mutex2_dft) {
    area : 36.2880;
    cell_leakage_power : 131;
    leakage_power () { when : "!R0&!R1&M"; value : 118; }
    leakage_power () { when : "!R0&!R1&!M"; value : 207000000; }
    statetable ("R0 R1", "W0 W1") {
      table : "L L : - - : L L, \
               H L : - - : H L, \
               L H : - - : L H, \
               H H : L L : H L, \
               H H : H L : H L, \
               H H : L H : L H";
    }
    pin (W0) { direction : internal; internal_node : "W0"; }
    pin (W1) { direction : internal; internal_node : "W1"; }
    pin (R0) { direction : input; capacitance : 0.0023; }
    pin (R1) { direction : input; capacitance : 0.0023; }
    pin (M) { direction : input; capacitance : 0.0019; }
    pin (G0) {
      direction : output;
      state_function : "W0&M";
      timing () {
        related_pin : "R0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.10492, 0.16988, 0.21512, 0.28994, 0.41522, 0.62402, 0.97202", \
"0.12130, 0.18626, 0.23150, 0.30632, 0.43160, 0.64040, 0.98840", \
"0.13755, 0.20251, 0.24775, 0.32257, 0.44785, 0.65665, 1.00465", \
"0.17018, 0.23514, 0.28038, 0.35520, 0.48048, 0.68928, 1.03728", \
"0.23558, 0.30054, 0.34578, 0.42060, 0.54588, 0.75468, 1.10268", \
"0.36624, 0.43120, 0.47644, 0.55126, 0.67654, 0.88534, 1.23334", \
"0.62756, 0.69252, 0.73776, 0.81258, 0.93786, 1.14666, 1.49466" );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.04068, 0.17732, 0.27248, 0.42986, 0.69338, 1.13258, 1.86458", \
"0.05472, 0.19136, 0.28652, 0.44390, 0.70742, 1.14662, 1.87862", \
"0.06865, 0.20529, 0.30045, 0.45783, 0.72135, 1.16055, 1.89255", \
"0.09662, 0.23326, 0.32842, 0.48580, 0.74932, 1.18852, 1.92052", \
"0.15267, 0.28931, 0.38447, 0.54185, 0.80537, 1.24457, 1.97657", \
"0.26467, 0.40131, 0.49647, 0.65385, 0.91737, 1.35657, 2.08857", \
"0.48866, 0.62530, 0.72046, 0.87784, 1.14136, 1.58056, 2.31256" );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.06995, 0.11027, 0.13835, 0.18479, 0.26255, 0.39215, 0.60815", \
"0.08243, 0.12275, 0.15083, 0.19727, 0.27503, 0.40463, 0.62063", \
"0.09481, 0.13513, 0.16321, 0.20965, 0.28741, 0.41701, 0.63301", \
"0.11967, 0.15999, 0.18807, 0.23451, 0.31227, 0.44187, 0.65787", \
"0.16950, 0.20982, 0.23790, 0.28434, 0.36210, 0.49170, 0.70770", \
"0.26905, 0.30937, 0.33745, 0.38389, 0.46165, 0.59125, 0.80725", \
"0.46815, 0.50847, 0.53655, 0.58299, 0.66075, 0.79035, 1.00635" );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.02828, 0.10444, 0.15748, 0.24520, 0.39208, 0.63688, 1.04488", \
"0.03998, 0.11614, 0.16918, 0.25690, 0.40378, 0.64858, 1.05658", \
"0.05159, 0.12775, 0.18079, 0.26851, 0.41539, 0.66019, 1.06819", \
"0.07490, 0.15106, 0.20410, 0.29182, 0.43870, 0.68350, 1.09150", \
"0.12161, 0.19777, 0.25081, 0.33853, 0.48541, 0.73021, 1.13821", \
"0.21494, 0.29110, 0.34414, 0.43186, 0.57874, 0.82354, 1.23154", \
"0.40160, 0.47776, 0.53080, 0.61852, 0.76540, 1.01020, 1.41820" );
        }
      }
      timing () {
        related_pin : "R1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.12567, 0.18615, 0.22827, 0.29793, 0.41457, 0.60897, 0.93297", \
"0.14049, 0.20097, 0.24309, 0.31275, 0.42939, 0.62379, 0.94779", \
"0.15520, 0.21568, 0.25780, 0.32746, 0.44410, 0.63850, 0.96250", \
"0.18473, 0.24521, 0.28733, 0.35699, 0.47363, 0.66803, 0.99203", \
"0.24389, 0.30437, 0.34649, 0.41615, 0.53279, 0.72719, 1.05119", \
"0.36211, 0.42259, 0.46471, 0.53437, 0.65101, 0.84541, 1.16941", \
"0.59855, 0.65903, 0.70115, 0.77081, 0.88745, 1.08185, 1.40585" );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.04283, 0.17499, 0.26703, 0.41925, 0.67413, 1.09893, 1.80693", \
"0.05609, 0.18825, 0.28029, 0.43251, 0.68739, 1.11219, 1.82019", \
"0.06925, 0.20141, 0.29345, 0.44567, 0.70055, 1.12535, 1.83335", \
"0.09567, 0.22783, 0.31987, 0.47209, 0.72697, 1.15177, 1.85977", \
"0.14861, 0.28077, 0.37281, 0.52503, 0.77991, 1.20471, 1.91271", \
"0.25438, 0.38654, 0.47858, 0.63080, 0.88568, 1.31048, 2.01848", \
"0.46593, 0.59809, 0.69013, 0.84235, 1.09723, 1.52203, 2.23003" );
        }
      }
      timing () {
        related_pin : "M";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.09422, 0.15694, 0.20062, 0.27286, 0.39382, 0.59542, 0.93142", \
"0.11138, 0.17410, 0.21778, 0.29002, 0.41098, 0.61258, 0.94858", \
"0.12841, 0.19113, 0.23481, 0.30705, 0.42801, 0.62961, 0.96561", \
"0.16260, 0.22532, 0.26900, 0.34124, 0.46220, 0.66380, 0.99980", \
"0.23111, 0.29383, 0.33751, 0.40975, 0.53071, 0.73231, 1.06831", \
"0.36799, 0.43071, 0.47439, 0.54663, 0.66759, 0.86919, 1.20519", \
"0.64176, 0.70448, 0.74816, 0.82040, 0.94136, 1.14296, 1.47896" );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.03885, 0.17325, 0.26685, 0.42165, 0.68085, 1.11285, 1.83285", \
"0.05133, 0.18573, 0.27933, 0.43413, 0.69333, 1.12533, 1.84533", \
"0.06371, 0.19811, 0.29171, 0.44651, 0.70571, 1.13771, 1.85771", \
"0.08857, 0.22297, 0.31657, 0.47137, 0.73057, 1.16257, 1.88257", \
"0.13840, 0.27280, 0.36640, 0.52120, 0.78040, 1.21240, 1.93240", \
"0.23795, 0.37235, 0.46595, 0.62075, 0.87995, 1.31195, 2.03195", \
"0.43705, 0.57145, 0.66505, 0.81985, 1.07905, 1.51105, 2.23105" );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.04832, 0.07520, 0.09392, 0.12488, 0.17672, 0.26312, 0.40712", \
"0.05924, 0.08612, 0.10484, 0.13580, 0.18764, 0.27404, 0.41804", \
"0.07008, 0.09696, 0.11568, 0.14664, 0.19848, 0.28488, 0.42888", \
"0.09184, 0.11872, 0.13744, 0.16840, 0.22024, 0.30664, 0.45064", \
"0.13543, 0.16231, 0.18103, 0.21199, 0.26383, 0.35023, 0.49423", \
"0.22254, 0.24942, 0.26814, 0.29910, 0.35094, 0.43734, 0.58134", \
"0.39676, 0.42364, 0.44236, 0.47332, 0.52516, 0.61156, 0.75556" );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.02328, 0.07256, 0.10688, 0.16364, 0.25868, 0.41708, 0.68108", \
"0.03342, 0.08270, 0.11702, 0.17378, 0.26882, 0.42722, 0.69122", \
"0.04348, 0.09276, 0.12708, 0.18384, 0.27888, 0.43728, 0.70128", \
"0.06368, 0.11296, 0.14728, 0.20404, 0.29908, 0.45748, 0.72148", \
"0.10416, 0.15344, 0.18776, 0.24452, 0.33956, 0.49796, 0.76196", \
"0.18505, 0.23433, 0.26865, 0.32541, 0.42045, 0.57885, 0.84285", \
"0.34682, 0.39610, 0.43042, 0.48718, 0.58222, 0.74062, 1.00462" );
        }
      }
    }
    pin (G1) {
      direction : output;
      state_function : "W1&M";
      timing () {
        related_pin : "R1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.10532, 0.17028, 0.21552, 0.29034, 0.41562, 0.62442, 0.97242", \
"0.12170, 0.18666, 0.23190, 0.30672, 0.43200, 0.64080, 0.98880", \
"0.13795, 0.20291, 0.24815, 0.32297, 0.44825, 0.65705, 1.00505", \
"0.17058, 0.23554, 0.28078, 0.35560, 0.48088, 0.68968, 1.03768", \
"0.23598, 0.30094, 0.34618, 0.42100, 0.54628, 0.75508, 1.10308", \
"0.36664, 0.43160, 0.47684, 0.55166, 0.67694, 0.88574, 1.23374", \
"0.62796, 0.69292, 0.73816, 0.81298, 0.93826, 1.14706, 1.49506" );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.04108, 0.17772, 0.27288, 0.43026, 0.69378, 1.13298, 1.86498", \
"0.05512, 0.19176, 0.28692, 0.44430, 0.70782, 1.14702, 1.87902", \
"0.06905, 0.20569, 0.30085, 0.45823, 0.72175, 1.16095, 1.89295", \
"0.09702, 0.23366, 0.32882, 0.48620, 0.74972, 1.18892, 1.92092", \
"0.15307, 0.28971, 0.38487, 0.54225, 0.80577, 1.24497, 1.97697", \
"0.26507, 0.40171, 0.49687, 0.65425, 0.91777, 1.35697, 2.08897", \
"0.48906, 0.62570, 0.72086, 0.87824, 1.14176, 1.58096, 2.31296" );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.07035, 0.11067, 0.13875, 0.18519, 0.26295, 0.39255, 0.60855", \
"0.08283, 0.12315, 0.15123, 0.19767, 0.27543, 0.40503, 0.62103", \
"0.09521, 0.13553, 0.16361, 0.21005, 0.28781, 0.41741, 0.63341", \
"0.12007, 0.16039, 0.18847, 0.23491, 0.31267, 0.44227, 0.65827", \
"0.16990, 0.21022, 0.23830, 0.28474, 0.36250, 0.49210, 0.70810", \
"0.26945, 0.30977, 0.33785, 0.38429, 0.46205, 0.59165, 0.80765", \
"0.46855, 0.50887, 0.53695, 0.58339, 0.66115, 0.79075, 1.00675" );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.02868, 0.10484, 0.15788, 0.24560, 0.39248, 0.63728, 1.04528", \
"0.04038, 0.11654, 0.16958, 0.25730, 0.40418, 0.64898, 1.05698", \
"0.05199, 0.12815, 0.18119, 0.26891, 0.41579, 0.66059, 1.06859", \
"0.07530, 0.15146, 0.20450, 0.29222, 0.43910, 0.68390, 1.09190", \
"0.12201, 0.19817, 0.25121, 0.33893, 0.48581, 0.73061, 1.13861", \
"0.21534, 0.29150, 0.34454, 0.43226, 0.57914, 0.82394, 1.23194", \
"0.40200, 0.47816, 0.53120, 0.61892, 0.76580, 1.01060, 1.41860" );
        }
      }
      timing () {
        related_pin : "R0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.12607, 0.18655, 0.22867, 0.29833, 0.41497, 0.60937, 0.93337", \
"0.14089, 0.20137, 0.24349, 0.31315, 0.42979, 0.62419, 0.94819", \
"0.15560, 0.21608, 0.25820, 0.32786, 0.44450, 0.63890, 0.96290", \
"0.18513, 0.24561, 0.28773, 0.35739, 0.47403, 0.66843, 0.99243", \
"0.24429, 0.30477, 0.34689, 0.41655, 0.53319, 0.72759, 1.05159", \
"0.36251, 0.42299, 0.46511, 0.53477, 0.65141, 0.84581, 1.16981", \
"0.59895, 0.65943, 0.70155, 0.77121, 0.88785, 1.08225, 1.40625" );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.04323, 0.17539, 0.26743, 0.41965, 0.67453, 1.09933, 1.80733", \
"0.05649, 0.18865, 0.28069, 0.43291, 0.68779, 1.11259, 1.82059", \
"0.06965, 0.20181, 0.29385, 0.44607, 0.70095, 1.12575, 1.83375", \
"0.09607, 0.22823, 0.32027, 0.47249, 0.72737, 1.15217, 1.86017", \
"0.14901, 0.28117, 0.37321, 0.52543, 0.78031, 1.20511, 1.91311", \
"0.25478, 0.38694, 0.47898, 0.63120, 0.88608, 1.31088, 2.01888", \
"0.46633, 0.59849, 0.69053, 0.84275, 1.09763, 1.52243, 2.23043" );
        }
      }
      timing () {
        related_pin : "M";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.09462, 0.15734, 0.20102, 0.27326, 0.39422, 0.59582, 0.93182", \
"0.11178, 0.17450, 0.21818, 0.29042, 0.41138, 0.61298, 0.94898", \
"0.12881, 0.19153, 0.23521, 0.30745, 0.42841, 0.63001, 0.96601", \
"0.16300, 0.22572, 0.26940, 0.34164, 0.46260, 0.66420, 1.00020", \
"0.23151, 0.29423, 0.33791, 0.41015, 0.53111, 0.73271, 1.06871", \
"0.36839, 0.43111, 0.47479, 0.54703, 0.66799, 0.86959, 1.20559", \
"0.64216, 0.70488, 0.74856, 0.82080, 0.94176, 1.14336, 1.47936" );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.03925, 0.17365, 0.26725, 0.42205, 0.68125, 1.11325, 1.83325", \
"0.05173, 0.18613, 0.27973, 0.43453, 0.69373, 1.12573, 1.84573", \
"0.06411, 0.19851, 0.29211, 0.44691, 0.70611, 1.13811, 1.85811", \
"0.08897, 0.22337, 0.31697, 0.47177, 0.73097, 1.16297, 1.88297", \
"0.13880, 0.27320, 0.36680, 0.52160, 0.78080, 1.21280, 1.93280", \
"0.23835, 0.37275, 0.46635, 0.62115, 0.88035, 1.31235, 2.03235", \
"0.43745, 0.57185, 0.66545, 0.82025, 1.07945, 1.51145, 2.23145" );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.04872, 0.07560, 0.09432, 0.12528, 0.17712, 0.26352, 0.40752", \
"0.05964, 0.08652, 0.10524, 0.13620, 0.18804, 0.27444, 0.41844", \
"0.07048, 0.09736, 0.11608, 0.14704, 0.19888, 0.28528, 0.42928", \
"0.09224, 0.11912, 0.13784, 0.16880, 0.22064, 0.30704, 0.45104", \
"0.13583, 0.16271, 0.18143, 0.21239, 0.26423, 0.35063, 0.49463", \
"0.22294, 0.24982, 0.26854, 0.29950, 0.35134, 0.43774, 0.58174", \
"0.39716, 0.42404, 0.44276, 0.47372, 0.52556, 0.61196, 0.75596" );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
"0.02368, 0.07296, 0.10728, 0.16404, 0.25908, 0.41748, 0.68148", \
"0.03382, 0.08310, 0.11742, 0.17418, 0.26922, 0.42762, 0.69162", \
"0.04388, 0.09316, 0.12748, 0.18424, 0.27928, 0.43768, 0.70168", \
"0.06408, 0.11336, 0.14768, 0.20444, 0.29948, 0.45788, 0.72188", \
"0.10456, 0.15384, 0.18816, 0.24492, 0.33996, 0.49836, 0.76236", \
"0.18545, 0.23473, 0.26905, 0.32581, 0.42085, 0.57925, 0.84325", \
"0.34722, 0.39650, 0.43082, 0.48758, 0.58262, 0.74102, 1.00502" );
        }
      }
    }
  }
}
