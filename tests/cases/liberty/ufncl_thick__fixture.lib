/* Test Liberty for the reader and the specify writer.
   Made-up values, each unequal, not measured. */
library ("ufncl_thick__fixture") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  nom_temperature : 25;
  nom_process : 1;
  voltage_map (VPWR, 3.3);
  voltage_map (VGND, 0);
  voltage_map (VPB, 3.3);
  voltage_map (VNB, 0);
  lu_table_template ("delay_template") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.026, 0.072, 0.216, 0.432, 1.296, 2.5");
    index_2 ("0.001, 0.005, 0.01, 0.02, 0.05");
  }
  power_lut_template ("energy_template") {
    variable_1 : input_transition_time;
    index_1 ("0.001, 0.005, 0.01, 0.02, 0.05");
  }
  cell ("ufncl_th22_1") {
    area : 29.304;
    pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
    pg_pin ("VPB") { pg_type : nwell; voltage_name : "VPB"; }
    pg_pin ("VNB") { pg_type : pwell; voltage_name : "VNB"; }
    statetable ("A B", "IQ") {
      table : "L L : - : L, L H : - : N, H L : - : N, H H : - : H";
    }
    pin ("A") { direction : input; capacitance : 0.00211; rise_capacitance : 0.002112; fall_capacitance : 0.002108; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("B") { direction : input; capacitance : 0.00212; rise_capacitance : 0.002122; fall_capacitance : 0.002118; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("Y") {
      direction : output;
      state_function : "IQ";
      internal_node : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          /* own index, wider than the template */
          index_1 ("0.01, 0.026, 0.072, 0.216, 0.432, 1.296, 2.5");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
          values ( \
            "0.1004, 0.1014, 0.1024, 0.1034, 0.1044, 0.1054", \
            "0.1104, 0.1114, 0.1124, 0.1134, 0.1144, 0.1154", \
            "0.1204, 0.1214, 0.1224, 0.1234, 0.1244, 0.1254", \
            "0.1304, 0.1314, 0.1324, 0.1334, 0.1344, 0.1354", \
            "0.1404, 0.1414, 0.1424, 0.1434, 0.1444, 0.1454", \
            "0.1504, 0.1514, 0.1524, 0.1534, 0.1544, 0.1554", \
            "0.1604, 0.1614, 0.1624, 0.1634, 0.1644, 0.1654" \
          );
        }
        rise_transition ("delay_template") {
          values ("0.1702, 0.1712, 0.1722, 0.1732, 0.1742", "0.1802, 0.1812, 0.1822, 0.1832, 0.1842", "0.1902, 0.1912, 0.1922, 0.1932, 0.1942", "0.2002, 0.2012, 0.2022, 0.2032, 0.2042", "0.2102, 0.2112, 0.2122, 0.2132, 0.2142", "0.2202, 0.2212, 0.2222, 0.2232, 0.2242");
        }
        cell_fall ("delay_template") {
          values ("0.2406, 0.2416, 0.2426, 0.2436, 0.2446", "0.2506, 0.2516, 0.2526, 0.2536, 0.2546", "0.2606, 0.2616, 0.2626, 0.2636, 0.2646", "0.2706, 0.2716, 0.2726, 0.2736, 0.2746", "0.2806, 0.2816, 0.2826, 0.2836, 0.2846", "0.2906, 0.2916, 0.2926, 0.2936, 0.2946");
        }
        fall_transition ("delay_template") {
          values ("0.3108, 0.3118, 0.3128, 0.3138, 0.3148", "0.3208, 0.3218, 0.3228, 0.3238, 0.3248", "0.3308, 0.3318, 0.3328, 0.3338, 0.3348", "0.3408, 0.3418, 0.3428, 0.3438, 0.3448", "0.3508, 0.3518, 0.3528, 0.3538, 0.3548", "0.3608, 0.3618, 0.3628, 0.3638, 0.3648");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          values ("0.3804, 0.3814, 0.3824, 0.3834, 0.3844", "0.3904, 0.3914, 0.3924, 0.3934, 0.3944", "0.4004, 0.4014, 0.4024, 0.4034, 0.4044", "0.4104, 0.4114, 0.4124, 0.4134, 0.4144", "0.4204, 0.4214, 0.4224, 0.4234, 0.4244", "0.4304, 0.4314, 0.4324, 0.4334, 0.4344");
        }
        rise_transition ("delay_template") {
          values ("0.4502, 0.4512, 0.4522, 0.4532, 0.4542", "0.4602, 0.4612, 0.4622, 0.4632, 0.4642", "0.4702, 0.4712, 0.4722, 0.4732, 0.4742", "0.4802, 0.4812, 0.4822, 0.4832, 0.4842", "0.4902, 0.4912, 0.4922, 0.4932, 0.4942", "0.5002, 0.5012, 0.5022, 0.5032, 0.5042");
        }
        cell_fall ("delay_template") {
          values ("0.5206, 0.5216, 0.5226, 0.5236, 0.5246", "0.5306, 0.5316, 0.5326, 0.5336, 0.5346", "0.5406, 0.5416, 0.5426, 0.5436, 0.5446", "0.5506, 0.5516, 0.5526, 0.5536, 0.5546", "0.5606, 0.5616, 0.5626, 0.5636, 0.5646", "0.5706, 0.5716, 0.5726, 0.5736, 0.5746");
        }
        fall_transition ("delay_template") {
          values ("0.5908, 0.5918, 0.5928, 0.5938, 0.5948", "0.6008, 0.6018, 0.6028, 0.6038, 0.6048", "0.6108, 0.6118, 0.6128, 0.6138, 0.6148", "0.6208, 0.6218, 0.6228, 0.6238, 0.6248", "0.6308, 0.6318, 0.6328, 0.6338, 0.6348", "0.6408, 0.6418, 0.6428, 0.6438, 0.6448");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") { values ("0.0100, 0.0101, 0.0102, 0.0103, 0.0104"); }
        fall_power ("energy_template") { values ("0.0105, 0.0106, 0.0107, 0.0108, 0.0109"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_template") { values ("0.0110, 0.0111, 0.0112, 0.0113, 0.0114"); }
        fall_power ("energy_template") { values ("0.0115, 0.0116, 0.0117, 0.0118, 0.0119"); }
      }
    }
  }
  cell ("ufncl_th23_1") {
    area : 48.84;
    pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
    pg_pin ("VPB") { pg_type : nwell; voltage_name : "VPB"; }
    pg_pin ("VNB") { pg_type : pwell; voltage_name : "VNB"; }
    statetable ("A B C", "IQ") {
      table : "L L L : - : L, L L H : - : N, L H L : - : N, L H H : - : H, H L L : - : N, H L H : - : H, H H L : - : H, H H H : - : H";
    }
    pin ("A") { direction : input; capacitance : 0.00221; rise_capacitance : 0.002212; fall_capacitance : 0.002208; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("B") { direction : input; capacitance : 0.00222; rise_capacitance : 0.002222; fall_capacitance : 0.002218; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("C") { direction : input; capacitance : 0.00223; rise_capacitance : 0.002232; fall_capacitance : 0.002228; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("Y") {
      direction : output;
      state_function : "IQ";
      internal_node : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          values ("0.6604, 0.6614, 0.6624, 0.6634, 0.6644", "0.6704, 0.6714, 0.6724, 0.6734, 0.6744", "0.6804, 0.6814, 0.6824, 0.6834, 0.6844", "0.6904, 0.6914, 0.6924, 0.6934, 0.6944", "0.7004, 0.7014, 0.7024, 0.7034, 0.7044", "0.7104, 0.7114, 0.7124, 0.7134, 0.7144");
        }
        rise_transition ("delay_template") {
          values ("0.7302, 0.7312, 0.7322, 0.7332, 0.7342", "0.7402, 0.7412, 0.7422, 0.7432, 0.7442", "0.7502, 0.7512, 0.7522, 0.7532, 0.7542", "0.7602, 0.7612, 0.7622, 0.7632, 0.7642", "0.7702, 0.7712, 0.7722, 0.7732, 0.7742", "0.7802, 0.7812, 0.7822, 0.7832, 0.7842");
        }
        cell_fall ("delay_template") {
          values ("0.8006, 0.8016, 0.8026, 0.8036, 0.8046", "0.8106, 0.8116, 0.8126, 0.8136, 0.8146", "0.8206, 0.8216, 0.8226, 0.8236, 0.8246", "0.8306, 0.8316, 0.8326, 0.8336, 0.8346", "0.8406, 0.8416, 0.8426, 0.8436, 0.8446", "0.8506, 0.8516, 0.8526, 0.8536, 0.8546");
        }
        fall_transition ("delay_template") {
          values ("0.8708, 0.8718, 0.8728, 0.8738, 0.8748", "0.8808, 0.8818, 0.8828, 0.8838, 0.8848", "0.8908, 0.8918, 0.8928, 0.8938, 0.8948", "0.9008, 0.9018, 0.9028, 0.9038, 0.9048", "0.9108, 0.9118, 0.9128, 0.9138, 0.9148", "0.9208, 0.9218, 0.9228, 0.9238, 0.9248");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          values ("0.9404, 0.9414, 0.9424, 0.9434, 0.9444", "0.9504, 0.9514, 0.9524, 0.9534, 0.9544", "0.9604, 0.9614, 0.9624, 0.9634, 0.9644", "0.9704, 0.9714, 0.9724, 0.9734, 0.9744", "0.9804, 0.9814, 0.9824, 0.9834, 0.9844", "0.9904, 0.9914, 0.9924, 0.9934, 0.9944");
        }
        rise_transition ("delay_template") {
          values ("1.0102, 1.0112, 1.0122, 1.0132, 1.0142", "1.0202, 1.0212, 1.0222, 1.0232, 1.0242", "1.0302, 1.0312, 1.0322, 1.0332, 1.0342", "1.0402, 1.0412, 1.0422, 1.0432, 1.0442", "1.0502, 1.0512, 1.0522, 1.0532, 1.0542", "1.0602, 1.0612, 1.0622, 1.0632, 1.0642");
        }
        cell_fall ("delay_template") {
          values ("1.0806, 1.0816, 1.0826, 1.0836, 1.0846", "1.0906, 1.0916, 1.0926, 1.0936, 1.0946", "1.1006, 1.1016, 1.1026, 1.1036, 1.1046", "1.1106, 1.1116, 1.1126, 1.1136, 1.1146", "1.1206, 1.1216, 1.1226, 1.1236, 1.1246", "1.1306, 1.1316, 1.1326, 1.1336, 1.1346");
        }
        fall_transition ("delay_template") {
          values ("1.1508, 1.1518, 1.1528, 1.1538, 1.1548", "1.1608, 1.1618, 1.1628, 1.1638, 1.1648", "1.1708, 1.1718, 1.1728, 1.1738, 1.1748", "1.1808, 1.1818, 1.1828, 1.1838, 1.1848", "1.1908, 1.1918, 1.1928, 1.1938, 1.1948", "1.2008, 1.2018, 1.2028, 1.2038, 1.2048");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          values ("1.2204, 1.2214, 1.2224, 1.2234, 1.2244", "1.2304, 1.2314, 1.2324, 1.2334, 1.2344", "1.2404, 1.2414, 1.2424, 1.2434, 1.2444", "1.2504, 1.2514, 1.2524, 1.2534, 1.2544", "1.2604, 1.2614, 1.2624, 1.2634, 1.2644", "1.2704, 1.2714, 1.2724, 1.2734, 1.2744");
        }
        rise_transition ("delay_template") {
          values ("1.2902, 1.2912, 1.2922, 1.2932, 1.2942", "1.3002, 1.3012, 1.3022, 1.3032, 1.3042", "1.3102, 1.3112, 1.3122, 1.3132, 1.3142", "1.3202, 1.3212, 1.3222, 1.3232, 1.3242", "1.3302, 1.3312, 1.3322, 1.3332, 1.3342", "1.3402, 1.3412, 1.3422, 1.3432, 1.3442");
        }
        cell_fall ("delay_template") {
          values ("1.3606, 1.3616, 1.3626, 1.3636, 1.3646", "1.3706, 1.3716, 1.3726, 1.3736, 1.3746", "1.3806, 1.3816, 1.3826, 1.3836, 1.3846", "1.3906, 1.3916, 1.3926, 1.3936, 1.3946", "1.4006, 1.4016, 1.4026, 1.4036, 1.4046", "1.4106, 1.4116, 1.4126, 1.4136, 1.4146");
        }
        fall_transition ("delay_template") {
          values ("1.4308, 1.4318, 1.4328, 1.4338, 1.4348", "1.4408, 1.4418, 1.4428, 1.4438, 1.4448", "1.4508, 1.4518, 1.4528, 1.4538, 1.4548", "1.4608, 1.4618, 1.4628, 1.4638, 1.4648", "1.4708, 1.4718, 1.4728, 1.4738, 1.4748", "1.4808, 1.4818, 1.4828, 1.4838, 1.4848");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") { values ("0.0120, 0.0121, 0.0122, 0.0123, 0.0124"); }
        fall_power ("energy_template") { values ("0.0125, 0.0126, 0.0127, 0.0128, 0.0129"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_template") { values ("0.0130, 0.0131, 0.0132, 0.0133, 0.0134"); }
        fall_power ("energy_template") { values ("0.0135, 0.0136, 0.0137, 0.0138, 0.0139"); }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("energy_template") { values ("0.0140, 0.0141, 0.0142, 0.0143, 0.0144"); }
        fall_power ("energy_template") { values ("0.0145, 0.0146, 0.0147, 0.0148, 0.0149"); }
      }
    }
  }
  cell ("ufncl_th24comp_1") {
    area : 48.84;
    pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
    pg_pin ("VPB") { pg_type : nwell; voltage_name : "VPB"; }
    pg_pin ("VNB") { pg_type : pwell; voltage_name : "VNB"; }
    statetable ("A B C D", "IQ") {
      table : "L L L L : - : L, L L L H : - : N, L L H L : - : N, L L H H : - : N, L H L L : - : N, L H L H : - : H, L H H L : - : H, L H H H : - : H, H L L L : - : N, H L L H : - : H, H L H L : - : H, H L H H : - : H, H H L L : - : N, H H L H : - : H, H H H L : - : H, H H H H : - : H";
    }
    pin ("A") { direction : input; capacitance : 0.00231; rise_capacitance : 0.002312; fall_capacitance : 0.002308; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("B") { direction : input; capacitance : 0.00232; rise_capacitance : 0.002322; fall_capacitance : 0.002318; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("C") { direction : input; capacitance : 0.00233; rise_capacitance : 0.002332; fall_capacitance : 0.002328; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("D") { direction : input; capacitance : 0.00234; rise_capacitance : 0.002342; fall_capacitance : 0.002338; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("Y") {
      direction : output;
      state_function : "IQ";
      internal_node : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          values ("1.5004, 1.5014, 1.5024, 1.5034, 1.5044", "1.5104, 1.5114, 1.5124, 1.5134, 1.5144", "1.5204, 1.5214, 1.5224, 1.5234, 1.5244", "1.5304, 1.5314, 1.5324, 1.5334, 1.5344", "1.5404, 1.5414, 1.5424, 1.5434, 1.5444", "1.5504, 1.5514, 1.5524, 1.5534, 1.5544");
        }
        rise_transition ("delay_template") {
          values ("1.5702, 1.5712, 1.5722, 1.5732, 1.5742", "1.5802, 1.5812, 1.5822, 1.5832, 1.5842", "1.5902, 1.5912, 1.5922, 1.5932, 1.5942", "1.6002, 1.6012, 1.6022, 1.6032, 1.6042", "1.6102, 1.6112, 1.6122, 1.6132, 1.6142", "1.6202, 1.6212, 1.6222, 1.6232, 1.6242");
        }
        cell_fall ("delay_template") {
          values ("1.6406, 1.6416, 1.6426, 1.6436, 1.6446", "1.6506, 1.6516, 1.6526, 1.6536, 1.6546", "1.6606, 1.6616, 1.6626, 1.6636, 1.6646", "1.6706, 1.6716, 1.6726, 1.6736, 1.6746", "1.6806, 1.6816, 1.6826, 1.6836, 1.6846", "1.6906, 1.6916, 1.6926, 1.6936, 1.6946");
        }
        fall_transition ("delay_template") {
          values ("1.7108, 1.7118, 1.7128, 1.7138, 1.7148", "1.7208, 1.7218, 1.7228, 1.7238, 1.7248", "1.7308, 1.7318, 1.7328, 1.7338, 1.7348", "1.7408, 1.7418, 1.7428, 1.7438, 1.7448", "1.7508, 1.7518, 1.7528, 1.7538, 1.7548", "1.7608, 1.7618, 1.7628, 1.7638, 1.7648");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          values ("1.7804, 1.7814, 1.7824, 1.7834, 1.7844", "1.7904, 1.7914, 1.7924, 1.7934, 1.7944", "1.8004, 1.8014, 1.8024, 1.8034, 1.8044", "1.8104, 1.8114, 1.8124, 1.8134, 1.8144", "1.8204, 1.8214, 1.8224, 1.8234, 1.8244", "1.8304, 1.8314, 1.8324, 1.8334, 1.8344");
        }
        rise_transition ("delay_template") {
          values ("1.8502, 1.8512, 1.8522, 1.8532, 1.8542", "1.8602, 1.8612, 1.8622, 1.8632, 1.8642", "1.8702, 1.8712, 1.8722, 1.8732, 1.8742", "1.8802, 1.8812, 1.8822, 1.8832, 1.8842", "1.8902, 1.8912, 1.8922, 1.8932, 1.8942", "1.9002, 1.9012, 1.9022, 1.9032, 1.9042");
        }
        cell_fall ("delay_template") {
          values ("1.9206, 1.9216, 1.9226, 1.9236, 1.9246", "1.9306, 1.9316, 1.9326, 1.9336, 1.9346", "1.9406, 1.9416, 1.9426, 1.9436, 1.9446", "1.9506, 1.9516, 1.9526, 1.9536, 1.9546", "1.9606, 1.9616, 1.9626, 1.9636, 1.9646", "1.9706, 1.9716, 1.9726, 1.9736, 1.9746");
        }
        fall_transition ("delay_template") {
          values ("1.9908, 1.9918, 1.9928, 1.9938, 1.9948", "2.0008, 2.0018, 2.0028, 2.0038, 2.0048", "2.0108, 2.0118, 2.0128, 2.0138, 2.0148", "2.0208, 2.0218, 2.0228, 2.0238, 2.0248", "2.0308, 2.0318, 2.0328, 2.0338, 2.0348", "2.0408, 2.0418, 2.0428, 2.0438, 2.0448");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          values ("2.0604, 2.0614, 2.0624, 2.0634, 2.0644", "2.0704, 2.0714, 2.0724, 2.0734, 2.0744", "2.0804, 2.0814, 2.0824, 2.0834, 2.0844", "2.0904, 2.0914, 2.0924, 2.0934, 2.0944", "2.1004, 2.1014, 2.1024, 2.1034, 2.1044", "2.1104, 2.1114, 2.1124, 2.1134, 2.1144");
        }
        rise_transition ("delay_template") {
          values ("2.1302, 2.1312, 2.1322, 2.1332, 2.1342", "2.1402, 2.1412, 2.1422, 2.1432, 2.1442", "2.1502, 2.1512, 2.1522, 2.1532, 2.1542", "2.1602, 2.1612, 2.1622, 2.1632, 2.1642", "2.1702, 2.1712, 2.1722, 2.1732, 2.1742", "2.1802, 2.1812, 2.1822, 2.1832, 2.1842");
        }
        cell_fall ("delay_template") {
          values ("2.2006, 2.2016, 2.2026, 2.2036, 2.2046", "2.2106, 2.2116, 2.2126, 2.2136, 2.2146", "2.2206, 2.2216, 2.2226, 2.2236, 2.2246", "2.2306, 2.2316, 2.2326, 2.2336, 2.2346", "2.2406, 2.2416, 2.2426, 2.2436, 2.2446", "2.2506, 2.2516, 2.2526, 2.2536, 2.2546");
        }
        fall_transition ("delay_template") {
          values ("2.2708, 2.2718, 2.2728, 2.2738, 2.2748", "2.2808, 2.2818, 2.2828, 2.2838, 2.2848", "2.2908, 2.2918, 2.2928, 2.2938, 2.2948", "2.3008, 2.3018, 2.3028, 2.3038, 2.3048", "2.3108, 2.3118, 2.3128, 2.3138, 2.3148", "2.3208, 2.3218, 2.3228, 2.3238, 2.3248");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          values ("2.3404, 2.3414, 2.3424, 2.3434, 2.3444", "2.3504, 2.3514, 2.3524, 2.3534, 2.3544", "2.3604, 2.3614, 2.3624, 2.3634, 2.3644", "2.3704, 2.3714, 2.3724, 2.3734, 2.3744", "2.3804, 2.3814, 2.3824, 2.3834, 2.3844", "2.3904, 2.3914, 2.3924, 2.3934, 2.3944");
        }
        rise_transition ("delay_template") {
          values ("2.4102, 2.4112, 2.4122, 2.4132, 2.4142", "2.4202, 2.4212, 2.4222, 2.4232, 2.4242", "2.4302, 2.4312, 2.4322, 2.4332, 2.4342", "2.4402, 2.4412, 2.4422, 2.4432, 2.4442", "2.4502, 2.4512, 2.4522, 2.4532, 2.4542", "2.4602, 2.4612, 2.4622, 2.4632, 2.4642");
        }
        cell_fall ("delay_template") {
          values ("2.4806, 2.4816, 2.4826, 2.4836, 2.4846", "2.4906, 2.4916, 2.4926, 2.4936, 2.4946", "2.5006, 2.5016, 2.5026, 2.5036, 2.5046", "2.5106, 2.5116, 2.5126, 2.5136, 2.5146", "2.5206, 2.5216, 2.5226, 2.5236, 2.5246", "2.5306, 2.5316, 2.5326, 2.5336, 2.5346");
        }
        fall_transition ("delay_template") {
          values ("2.5508, 2.5518, 2.5528, 2.5538, 2.5548", "2.5608, 2.5618, 2.5628, 2.5638, 2.5648", "2.5708, 2.5718, 2.5728, 2.5738, 2.5748", "2.5808, 2.5818, 2.5828, 2.5838, 2.5848", "2.5908, 2.5918, 2.5928, 2.5938, 2.5948", "2.6008, 2.6018, 2.6028, 2.6038, 2.6048");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") { values ("0.0150, 0.0151, 0.0152, 0.0153, 0.0154"); }
        fall_power ("energy_template") { values ("0.0155, 0.0156, 0.0157, 0.0158, 0.0159"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_template") { values ("0.0160, 0.0161, 0.0162, 0.0163, 0.0164"); }
        fall_power ("energy_template") { values ("0.0165, 0.0166, 0.0167, 0.0168, 0.0169"); }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("energy_template") { values ("0.0170, 0.0171, 0.0172, 0.0173, 0.0174"); }
        fall_power ("energy_template") { values ("0.0175, 0.0176, 0.0177, 0.0178, 0.0179"); }
      }
      internal_power () {
        related_pin : "D";
        rise_power ("energy_template") { values ("0.0180, 0.0181, 0.0182, 0.0183, 0.0184"); }
        fall_power ("energy_template") { values ("0.0185, 0.0186, 0.0187, 0.0188, 0.0189"); }
      }
    }
  }
  cell ("ufncl_th34w2_1") {
    area : 60.5616;
    pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
    pg_pin ("VPB") { pg_type : nwell; voltage_name : "VPB"; }
    pg_pin ("VNB") { pg_type : pwell; voltage_name : "VNB"; }
    statetable ("A B C D", "IQ") {
      table : "L L L L : - : L, L L L H : - : N, L L H L : - : N, L L H H : - : N, L H L L : - : N, L H L H : - : N, L H H L : - : N, L H H H : - : H, H L L L : - : N, H L L H : - : H, H L H L : - : H, H L H H : - : H, H H L L : - : H, H H L H : - : H, H H H L : - : H, H H H H : - : H";
    }
    pin ("A") { direction : input; capacitance : 0.00241; rise_capacitance : 0.002412; fall_capacitance : 0.002408; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("B") { direction : input; capacitance : 0.00242; rise_capacitance : 0.002422; fall_capacitance : 0.002418; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("C") { direction : input; capacitance : 0.00243; rise_capacitance : 0.002432; fall_capacitance : 0.002428; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("D") { direction : input; capacitance : 0.00244; rise_capacitance : 0.002442; fall_capacitance : 0.002438; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("Y") {
      direction : output;
      state_function : "IQ";
      internal_node : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          values ("2.6204, 2.6214, 2.6224, 2.6234, 2.6244", "2.6304, 2.6314, 2.6324, 2.6334, 2.6344", "2.6404, 2.6414, 2.6424, 2.6434, 2.6444", "2.6504, 2.6514, 2.6524, 2.6534, 2.6544", "2.6604, 2.6614, 2.6624, 2.6634, 2.6644", "2.6704, 2.6714, 2.6724, 2.6734, 2.6744");
        }
        rise_transition ("delay_template") {
          values ("2.6902, 2.6912, 2.6922, 2.6932, 2.6942", "2.7002, 2.7012, 2.7022, 2.7032, 2.7042", "2.7102, 2.7112, 2.7122, 2.7132, 2.7142", "2.7202, 2.7212, 2.7222, 2.7232, 2.7242", "2.7302, 2.7312, 2.7322, 2.7332, 2.7342", "2.7402, 2.7412, 2.7422, 2.7432, 2.7442");
        }
        cell_fall ("delay_template") {
          values ("2.7606, 2.7616, 2.7626, 2.7636, 2.7646", "2.7706, 2.7716, 2.7726, 2.7736, 2.7746", "2.7806, 2.7816, 2.7826, 2.7836, 2.7846", "2.7906, 2.7916, 2.7926, 2.7936, 2.7946", "2.8006, 2.8016, 2.8026, 2.8036, 2.8046", "2.8106, 2.8116, 2.8126, 2.8136, 2.8146");
        }
        fall_transition ("delay_template") {
          values ("2.8308, 2.8318, 2.8328, 2.8338, 2.8348", "2.8408, 2.8418, 2.8428, 2.8438, 2.8448", "2.8508, 2.8518, 2.8528, 2.8538, 2.8548", "2.8608, 2.8618, 2.8628, 2.8638, 2.8648", "2.8708, 2.8718, 2.8728, 2.8738, 2.8748", "2.8808, 2.8818, 2.8828, 2.8838, 2.8848");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          values ("2.9004, 2.9014, 2.9024, 2.9034, 2.9044", "2.9104, 2.9114, 2.9124, 2.9134, 2.9144", "2.9204, 2.9214, 2.9224, 2.9234, 2.9244", "2.9304, 2.9314, 2.9324, 2.9334, 2.9344", "2.9404, 2.9414, 2.9424, 2.9434, 2.9444", "2.9504, 2.9514, 2.9524, 2.9534, 2.9544");
        }
        rise_transition ("delay_template") {
          values ("2.9702, 2.9712, 2.9722, 2.9732, 2.9742", "2.9802, 2.9812, 2.9822, 2.9832, 2.9842", "2.9902, 2.9912, 2.9922, 2.9932, 2.9942", "3.0002, 3.0012, 3.0022, 3.0032, 3.0042", "3.0102, 3.0112, 3.0122, 3.0132, 3.0142", "3.0202, 3.0212, 3.0222, 3.0232, 3.0242");
        }
        cell_fall ("delay_template") {
          values ("3.0406, 3.0416, 3.0426, 3.0436, 3.0446", "3.0506, 3.0516, 3.0526, 3.0536, 3.0546", "3.0606, 3.0616, 3.0626, 3.0636, 3.0646", "3.0706, 3.0716, 3.0726, 3.0736, 3.0746", "3.0806, 3.0816, 3.0826, 3.0836, 3.0846", "3.0906, 3.0916, 3.0926, 3.0936, 3.0946");
        }
        fall_transition ("delay_template") {
          values ("3.1108, 3.1118, 3.1128, 3.1138, 3.1148", "3.1208, 3.1218, 3.1228, 3.1238, 3.1248", "3.1308, 3.1318, 3.1328, 3.1338, 3.1348", "3.1408, 3.1418, 3.1428, 3.1438, 3.1448", "3.1508, 3.1518, 3.1528, 3.1538, 3.1548", "3.1608, 3.1618, 3.1628, 3.1638, 3.1648");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          values ("3.1804, 3.1814, 3.1824, 3.1834, 3.1844", "3.1904, 3.1914, 3.1924, 3.1934, 3.1944", "3.2004, 3.2014, 3.2024, 3.2034, 3.2044", "3.2104, 3.2114, 3.2124, 3.2134, 3.2144", "3.2204, 3.2214, 3.2224, 3.2234, 3.2244", "3.2304, 3.2314, 3.2324, 3.2334, 3.2344");
        }
        rise_transition ("delay_template") {
          values ("3.2502, 3.2512, 3.2522, 3.2532, 3.2542", "3.2602, 3.2612, 3.2622, 3.2632, 3.2642", "3.2702, 3.2712, 3.2722, 3.2732, 3.2742", "3.2802, 3.2812, 3.2822, 3.2832, 3.2842", "3.2902, 3.2912, 3.2922, 3.2932, 3.2942", "3.3002, 3.3012, 3.3022, 3.3032, 3.3042");
        }
        cell_fall ("delay_template") {
          values ("3.3206, 3.3216, 3.3226, 3.3236, 3.3246", "3.3306, 3.3316, 3.3326, 3.3336, 3.3346", "3.3406, 3.3416, 3.3426, 3.3436, 3.3446", "3.3506, 3.3516, 3.3526, 3.3536, 3.3546", "3.3606, 3.3616, 3.3626, 3.3636, 3.3646", "3.3706, 3.3716, 3.3726, 3.3736, 3.3746");
        }
        fall_transition ("delay_template") {
          values ("3.3908, 3.3918, 3.3928, 3.3938, 3.3948", "3.4008, 3.4018, 3.4028, 3.4038, 3.4048", "3.4108, 3.4118, 3.4128, 3.4138, 3.4148", "3.4208, 3.4218, 3.4228, 3.4238, 3.4248", "3.4308, 3.4318, 3.4328, 3.4338, 3.4348", "3.4408, 3.4418, 3.4428, 3.4438, 3.4448");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          values ("3.4604, 3.4614, 3.4624, 3.4634, 3.4644", "3.4704, 3.4714, 3.4724, 3.4734, 3.4744", "3.4804, 3.4814, 3.4824, 3.4834, 3.4844", "3.4904, 3.4914, 3.4924, 3.4934, 3.4944", "3.5004, 3.5014, 3.5024, 3.5034, 3.5044", "3.5104, 3.5114, 3.5124, 3.5134, 3.5144");
        }
        rise_transition ("delay_template") {
          values ("3.5302, 3.5312, 3.5322, 3.5332, 3.5342", "3.5402, 3.5412, 3.5422, 3.5432, 3.5442", "3.5502, 3.5512, 3.5522, 3.5532, 3.5542", "3.5602, 3.5612, 3.5622, 3.5632, 3.5642", "3.5702, 3.5712, 3.5722, 3.5732, 3.5742", "3.5802, 3.5812, 3.5822, 3.5832, 3.5842");
        }
        cell_fall ("delay_template") {
          values ("3.6006, 3.6016, 3.6026, 3.6036, 3.6046", "3.6106, 3.6116, 3.6126, 3.6136, 3.6146", "3.6206, 3.6216, 3.6226, 3.6236, 3.6246", "3.6306, 3.6316, 3.6326, 3.6336, 3.6346", "3.6406, 3.6416, 3.6426, 3.6436, 3.6446", "3.6506, 3.6516, 3.6526, 3.6536, 3.6546");
        }
        fall_transition ("delay_template") {
          values ("3.6708, 3.6718, 3.6728, 3.6738, 3.6748", "3.6808, 3.6818, 3.6828, 3.6838, 3.6848", "3.6908, 3.6918, 3.6928, 3.6938, 3.6948", "3.7008, 3.7018, 3.7028, 3.7038, 3.7048", "3.7108, 3.7118, 3.7128, 3.7138, 3.7148", "3.7208, 3.7218, 3.7228, 3.7238, 3.7248");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") { values ("0.0190, 0.0191, 0.0192, 0.0193, 0.0194"); }
        fall_power ("energy_template") { values ("0.0195, 0.0196, 0.0197, 0.0198, 0.0199"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_template") { values ("0.0200, 0.0201, 0.0202, 0.0203, 0.0204"); }
        fall_power ("energy_template") { values ("0.0205, 0.0206, 0.0207, 0.0208, 0.0209"); }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("energy_template") { values ("0.0210, 0.0211, 0.0212, 0.0213, 0.0214"); }
        fall_power ("energy_template") { values ("0.0215, 0.0216, 0.0217, 0.0218, 0.0219"); }
      }
      internal_power () {
        related_pin : "D";
        rise_power ("energy_template") { values ("0.0220, 0.0221, 0.0222, 0.0223, 0.0224"); }
        fall_power ("energy_template") { values ("0.0225, 0.0226, 0.0227, 0.0228, 0.0229"); }
      }
    }
  }
  cell ("ufncl_tap_1") {
    area : 5.8608;
    dont_touch : true;
    dont_use : true;
    pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
  }
}
