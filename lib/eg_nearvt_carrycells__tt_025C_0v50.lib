/* eg_nearvt_carrycells__tt_025C_0v50.lib, written by char/liberty.tcl (make liberty)
   from the tables of char/run.tcl on extracted netlists */
library ("eg_nearvt_carrycells__tt_025C_0v50") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 240;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 0.50;
    operating_conditions ("tt_025C_0v50") {
        process : 1;
        temperature : 25;
        voltage : 0.50;
    }
    default_operating_conditions : "tt_025C_0v50";
    voltage_map ("VPWR", 0.50);
    voltage_map ("VPB", 0.50);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_5x5") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("15, 30, 60, 120, 240");
        index_2 ("0.0011, 0.0022, 0.0044, 0.0088, 0.0176");
    }
    power_lut_template ("energy_5x5") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("15, 30, 60, 120, 240");
        index_2 ("0.0011, 0.0022, 0.0044, 0.0088, 0.0176");
    }
    lu_table_template ("waveform_5x21") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("15, 30, 60, 120, 240");
        index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.925, 0.95, 0.97, 0.98, 0.99, 0.995, 1");
    }
    normalized_driver_waveform ("waveform_5x21") {
        driver_waveform_name : "eg_edge_rise";
        index_1 ("15, 30, 60, 120, 240");
        index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.925, 0.95, 0.97, 0.98, 0.99, 0.995, 1");
        values ("0, 0.7785, 1.4685, 3.0045, 4.8315, 7.614, 10.041, 12.276, 14.5305, 16.9275, 19.557, 22.614, 24.519, 27.1275, 29.1855, 32.5545, 34.38, 35.586, 37.863, 41.2305, 55.161", \
                "0, 1.557, 2.937, 6.009, 9.663, 15.228, 20.082, 24.552, 29.061, 33.855, 39.114, 45.228, 49.038, 54.255, 58.371, 65.109, 68.76, 71.172, 75.726, 82.461, 110.322", \
                "0, 3.114, 5.874, 12.018, 19.326, 30.456, 40.164, 49.104, 58.122, 67.71, 78.228, 90.456, 98.076, 108.51, 116.742, 130.218, 137.52, 142.344, 151.452, 164.922, 220.644", \
                "0, 6.228, 11.748, 24.036, 38.652, 60.912, 80.328, 98.208, 116.244, 135.42, 156.456, 180.912, 196.152, 217.02, 233.484, 260.436, 275.04, 284.688, 302.904, 329.844, 441.288", \
                "0, 12.456, 23.496, 48.072, 77.304, 121.824, 160.656, 196.416, 232.488, 270.84, 312.912, 361.824, 392.304, 434.04, 466.968, 520.872, 550.08, 569.376, 605.808, 659.688, 882.576");
    }
    normalized_driver_waveform ("waveform_5x21") {
        driver_waveform_name : "eg_edge_fall";
        index_1 ("15, 30, 60, 120, 240");
        index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.925, 0.95, 0.97, 0.98, 0.99, 0.995, 1");
        values ("0, 0.915, 1.7325, 3.588, 5.85, 9.345, 12.2085, 14.547, 16.743, 18.99, 21.441, 24.345, 26.1075, 28.338, 29.8365, 32.04, 34.5735, 35.7525, 37.614, 39.8025, 57.258", \
                "0, 1.83, 3.465, 7.176, 11.7, 18.69, 24.417, 29.094, 33.486, 37.98, 42.882, 48.69, 52.215, 56.676, 59.673, 64.08, 69.147, 71.505, 75.228, 79.605, 114.516", \
                "0, 3.66, 6.93, 14.352, 23.4, 37.38, 48.834, 58.188, 66.972, 75.96, 85.764, 97.38, 104.43, 113.352, 119.346, 128.16, 138.294, 143.01, 150.456, 159.21, 229.032", \
                "0, 7.32, 13.86, 28.704, 46.8, 74.76, 97.668, 116.376, 133.944, 151.92, 171.528, 194.76, 208.86, 226.704, 238.692, 256.32, 276.588, 286.02, 300.912, 318.42, 458.064", \
                "0, 14.64, 27.72, 57.408, 93.6, 149.52, 195.336, 232.752, 267.888, 303.84, 343.056, 389.52, 417.72, 453.408, 477.384, 512.64, 553.176, 572.04, 601.824, 636.84, 916.128");
    }

    cell ("eg_inv_1") {
        area : 3.7536;
        cell_leakage_power : 1.87658;
        leakage_power () {
            when : "!A";
            value : 0.113903;
        }
        leakage_power () {
            when : "A";
            value : 3.63925;
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : primary_power;
        }
        pg_pin ("VGND") {
            voltage_name : "VGND";
            pg_type : primary_ground;
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
            pg_type : nwell;
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
            pg_type : pwell;
        }
        pin ("A") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00110462;
            rise_capacitance : 0.00109615;
            fall_capacitance : 0.00111309;
            max_transition : 240;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0176;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("32.2852, 41.6345, 60.0682, 96.8361, 170.285", \
                            "43.6697, 53.2899, 72.094, 108.914, 182.375", \
                            "63.3518, 75.254, 95.1889, 132.892, 206.568", \
                            "94.3288, 110.799, 137.103, 178.88, 254.427", \
                            "139.56, 165.687, 203.789, 259.895, 346.091");
                }
                rise_transition ("delay_5x5") {
                    values ("25.3809, 38.5445, 65.0541, 118.339, 225.105", \
                            "27.8144, 40.1356, 65.7813, 118.665, 225.119", \
                            "35.8965, 46.7968, 70.3933, 120.534, 225.92", \
                            "53.3132, 64.8623, 86.076, 131.445, 230.328", \
                            "88.6458, 100.819, 123.39, 165.574, 253.953");
                }
                cell_fall ("delay_5x5") {
                    values ("31.2214, 38.245, 51.8367, 78.8813, 132.869", \
                            "46.3983, 53.89, 68.085, 95.3288, 149.342", \
                            "72.9367, 83.1967, 99.0782, 127.678, 182.318", \
                            "115.948, 131.292, 155.5, 189.28, 246.843", \
                            "189.616, 212.084, 246.37, 298.792, 369.544");
                }
                fall_transition ("delay_5x5") {
                    values ("18.78, 28.0631, 46.9619, 85.1301, 161.881", \
                            "21.9022, 30.2265, 48.2208, 85.7577, 161.892", \
                            "31.2286, 38.7459, 54.1785, 88.8555, 163.381", \
                            "46.8245, 57.5074, 73.0061, 102.902, 170.373", \
                            "73.0151, 85.9572, 109.24, 142.008, 200.747");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    values ("0.000305964, 0.000307463, 0.000308646, 0.000309607, 0.000309929", \
                            "0.000303347, 0.000305051, 0.000306899, 0.00030814, 0.000308822", \
                            "0.000300639, 0.000302538, 0.000304581, 0.000306267, 0.000307199", \
                            "0.000298658, 0.000300307, 0.000302265, 0.000304196, 0.000305403", \
                            "0.000298761, 0.000299715, 0.000301083, 0.000302454, 0.000303971");
                }
                fall_power ("energy_5x5") {
                    values ("-1.37603e-05, -1.1307e-05, -9.18736e-06, -7.68819e-06, -6.84977e-06", \
                            "-1.84912e-05, -1.5347e-05, -1.21092e-05, -9.61156e-06, -8.0472e-06", \
                            "-2.35737e-05, -2.03004e-05, -1.64162e-05, -1.27245e-05, -1.011e-05", \
                            "-2.79486e-05, -2.51145e-05, -2.1395e-05, -1.72057e-05, -1.34754e-05", \
                            "-3.03963e-05, -2.8511e-05, -2.57176e-05, -2.20661e-05, -1.79683e-05");
                }
            }
        }
    }

    cell ("eg_nand3_1") {
        area : 6.256;
        cell_leakage_power : 1.43419;
        leakage_power () {
            when : "!A & !B & !C";
            value : 0.0291694;
        }
        leakage_power () {
            when : "!A & !B & C";
            value : 0.0483082;
        }
        leakage_power () {
            when : "!A & B & !C";
            value : 0.0484118;
        }
        leakage_power () {
            when : "!A & B & C";
            value : 0.139941;
        }
        leakage_power () {
            when : "A & !B & !C";
            value : 0.0470434;
        }
        leakage_power () {
            when : "A & !B & C";
            value : 0.124053;
        }
        leakage_power () {
            when : "A & B & !C";
            value : 0.120712;
        }
        leakage_power () {
            when : "A & B & C";
            value : 10.9159;
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : primary_power;
        }
        pg_pin ("VGND") {
            voltage_name : "VGND";
            pg_type : primary_ground;
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
            pg_type : nwell;
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
            pg_type : pwell;
        }
        pin ("A") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00113949;
            rise_capacitance : 0.00112511;
            fall_capacitance : 0.00115387;
            max_transition : 240;
        }
        pin ("B") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00114909;
            rise_capacitance : 0.00112376;
            fall_capacitance : 0.00117442;
            max_transition : 240;
        }
        pin ("C") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00112027;
            rise_capacitance : 0.00109505;
            fall_capacitance : 0.00114548;
            max_transition : 240;
        }
        pin ("Y") {
            direction : output;
            function : "!(A & B & C)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0176;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("40.2132, 49.4645, 67.8882, 104.643, 178.061", \
                            "51.7831, 61.2948, 79.95, 116.722, 190.16", \
                            "73.4062, 83.9345, 103.206, 140.772, 214.331", \
                            "108.114, 122.396, 146.67, 186.893, 262.263", \
                            "161.314, 182.799, 216.617, 269.952, 354.106");
                }
                rise_transition ("delay_5x5") {
                    values ("36.1703, 49.4042, 75.9474, 129.269, 236.009", \
                            "37.8325, 50.4427, 76.5517, 129.521, 236.009", \
                            "44.6753, 56.1366, 80.3576, 131.122, 236.723", \
                            "62.7182, 73.6234, 94.7177, 141.143, 240.738", \
                            "98.8158, 110.167, 132.345, 173.846, 263.467");
                }
                cell_fall ("delay_5x5") {
                    values ("73.3739, 93.6005, 133.832, 214.007, 374.093", \
                            "84.3105, 104.588, 144.902, 225.172, 385.331", \
                            "106.614, 127.083, 167.527, 247.81, 408.014", \
                            "149.498, 171.675, 212.914, 293.726, 453.791", \
                            "222.106, 249.675, 299.515, 384.719, 546.192");
                }
                fall_transition ("delay_5x5") {
                    values ("69.1161, 94.5397, 145.359, 246.986, 450.23", \
                            "69.3564, 94.6624, 145.363, 246.987, 450.231", \
                            "71.8858, 95.9956, 145.986, 247.133, 450.232", \
                            "83.4753, 105.645, 151.944, 249.115, 450.763", \
                            "109.133, 132.789, 175.886, 265.574, 456.109");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    values ("0.000376144, 0.000377384, 0.000378573, 0.000379251, 0.000379573", \
                            "0.000373131, 0.000374936, 0.000376835, 0.000378143, 0.000378955", \
                            "0.00036931, 0.000371455, 0.000373834, 0.000376137, 0.000377434", \
                            "0.000366033, 0.000367928, 0.000370502, 0.00037333, 0.000375162", \
                            "0.000365434, 0.000366553, 0.000368368, 0.000370686, 0.000373033");
                }
                fall_power ("energy_5x5") {
                    values ("0.000153785, 0.000155152, 0.000156366, 0.000156936, 0.000156344", \
                            "0.000149221, 0.000151233, 0.000153377, 0.000154853, 0.000154938", \
                            "0.000143608, 0.000145948, 0.000148766, 0.000151347, 0.000152465", \
                            "0.000137929, 0.000140037, 0.000142908, 0.000146074, 0.000148349", \
                            "0.000133325, 0.000134735, 0.000136889, 0.000139601, 0.0001422");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("43.555, 52.9531, 71.599, 108.641, 182.382", \
                            "55.2589, 64.8754, 83.6669, 120.713, 194.472", \
                            "77.5283, 87.7575, 107.077, 144.828, 218.658", \
                            "114.111, 127.74, 151.299, 191.112, 266.683", \
                            "171.19, 190.981, 223.307, 275.475, 358.744");
                }
                rise_transition ("delay_5x5") {
                    values ("38.6419, 52.0189, 78.781, 132.376, 239.426", \
                            "39.8429, 52.8331, 79.3282, 132.583, 239.429", \
                            "45.7046, 57.7064, 82.5447, 134.048, 240.094", \
                            "62.426, 73.7613, 95.8119, 143.313, 243.854", \
                            "95.7738, 108.5, 131.991, 174.61, 265.739");
                }
                cell_fall ("delay_5x5") {
                    values ("87.469, 107.576, 147.684, 227.761, 387.777", \
                            "100.741, 120.894, 161.058, 241.185, 401.245", \
                            "126.864, 147.285, 187.591, 267.801, 427.926", \
                            "176.821, 198.238, 239.579, 320.7, 480.956", \
                            "262.44, 290.124, 338.471, 423.376, 586.345");
                }
                fall_transition ("delay_5x5") {
                    values ("69.1256, 94.5396, 145.36, 246.987, 450.23", \
                            "69.2529, 94.5784, 145.359, 246.986, 450.23", \
                            "70.431, 95.4441, 145.843, 247.047, 450.23", \
                            "77.9877, 101.219, 149.255, 248.716, 450.652", \
                            "99.2871, 123.434, 168.722, 260.438, 455.074");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    values ("0.000469908, 0.000475839, 0.000482424, 0.000488991, 0.000495403", \
                            "0.000468151, 0.000474206, 0.000481082, 0.000487943, 0.000494626", \
                            "0.000466252, 0.000472197, 0.000479153, 0.000486539, 0.000493382", \
                            "0.000465459, 0.000470724, 0.000477435, 0.000484921, 0.000491874", \
                            "0.000467942, 0.000471847, 0.000477368, 0.000484029, 0.000491067");
                }
                fall_power ("energy_5x5") {
                    values ("0.000158164, 0.000158792, 0.000159309, 0.000159317, 0.000158159", \
                            "0.000155569, 0.000156523, 0.00015745, 0.000157799, 0.000157076", \
                            "0.000152261, 0.000153387, 0.000154698, 0.000155767, 0.000155524", \
                            "0.000148514, 0.000149525, 0.000150834, 0.000152123, 0.000152614", \
                            "0.000144353, 0.000145128, 0.000146197, 0.000147343, 0.000148035");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("45.3431, 54.9239, 73.8391, 111.231, 185.38", \
                            "57.1561, 66.9152, 85.9211, 123.3, 197.455", \
                            "79.826, 90.0076, 109.461, 147.466, 221.648", \
                            "117.656, 131.013, 154.212, 193.914, 269.755", \
                            "177.231, 196.186, 227.73, 279.237, 362.034");
                }
                rise_transition ("delay_5x5") {
                    values ("40.4642, 53.9393, 80.8388, 134.606, 241.851", \
                            "41.3886, 54.5979, 81.3237, 134.772, 241.852", \
                            "46.6157, 58.9112, 84.1123, 136.118, 242.46", \
                            "62.3733, 73.9511, 96.5763, 144.769, 246.002", \
                            "93.8397, 107.186, 131.496, 174.929, 267.145");
                }
                cell_fall ("delay_5x5") {
                    values ("94.2735, 114.373, 154.462, 234.494, 394.464", \
                            "109.251, 129.387, 169.53, 249.636, 409.688", \
                            "137.422, 157.734, 197.952, 278.137, 438.246", \
                            "189.648, 210.577, 251.607, 332.446, 492.643", \
                            "280.888, 306.779, 352.517, 436.243, 598.761");
                }
                fall_transition ("delay_5x5") {
                    values ("69.1255, 94.5398, 145.36, 246.988, 450.228", \
                            "69.1589, 94.542, 145.359, 246.988, 450.231", \
                            "69.9047, 95.1107, 145.645, 246.996, 450.232", \
                            "74.1618, 98.462, 147.984, 248.283, 450.501", \
                            "91.8516, 116.279, 162.764, 256.942, 454.231");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("energy_5x5") {
                    values ("0.0005413, 0.000553102, 0.000566285, 0.000579881, 0.000593533", \
                            "0.000540928, 0.00055237, 0.000565403, 0.000578939, 0.000592611", \
                            "0.000541344, 0.000552116, 0.000564654, 0.00057822, 0.000591677", \
                            "0.000543742, 0.000553053, 0.000564806, 0.000577868, 0.000590965", \
                            "0.000550302, 0.000557368, 0.000567171, 0.000578877, 0.00059152");
                }
                fall_power ("energy_5x5") {
                    values ("0.000156282, 0.000156804, 0.000157098, 0.00015679, 0.000155757", \
                            "0.000153858, 0.000154723, 0.000155577, 0.000155853, 0.000155085", \
                            "0.000150719, 0.000151735, 0.000152879, 0.000153742, 0.000153466", \
                            "0.000147147, 0.000148065, 0.000149275, 0.00015043, 0.000150873", \
                            "0.000142991, 0.0001437, 0.000144668, 0.000145671, 0.000146158");
                }
            }
        }
    }

    cell ("eg_a21oi_1") {
        area : 7.5072;
        cell_leakage_power : 3.79259;
        leakage_power () {
            when : "!A1 & !A2 & !B1";
            value : 0.32784;
        }
        leakage_power () {
            when : "!A1 & !A2 & B1";
            value : 7.2751;
        }
        leakage_power () {
            when : "!A1 & A2 & !B1";
            value : 0.403588;
        }
        leakage_power () {
            when : "!A1 & A2 & B1";
            value : 7.27205;
        }
        leakage_power () {
            when : "A1 & !A2 & !B1";
            value : 0.419471;
        }
        leakage_power () {
            when : "A1 & !A2 & B1";
            value : 7.2721;
        }
        leakage_power () {
            when : "A1 & A2 & !B1";
            value : 5.47665;
        }
        leakage_power () {
            when : "A1 & A2 & B1";
            value : 1.89392;
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : primary_power;
        }
        pg_pin ("VGND") {
            voltage_name : "VGND";
            pg_type : primary_ground;
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
            pg_type : nwell;
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
            pg_type : pwell;
        }
        pin ("A1") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00112619;
            rise_capacitance : 0.00110075;
            fall_capacitance : 0.00115162;
            max_transition : 240;
        }
        pin ("A2") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00116402;
            rise_capacitance : 0.00114968;
            fall_capacitance : 0.00117835;
            max_transition : 240;
        }
        pin ("B1") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00223344;
            rise_capacitance : 0.00220403;
            fall_capacitance : 0.00226286;
            max_transition : 240;
        }
        pin ("Y") {
            direction : output;
            function : "!((A1 & A2) | B1)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0176;
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("92.2445, 109.688, 142.955, 207.56, 334.72", \
                            "104.206, 121.62, 154.897, 219.533, 346.752", \
                            "127.524, 145.089, 178.474, 243.152, 370.402", \
                            "171.573, 189.579, 223.652, 289.33, 416.851", \
                            "245.839, 268.253, 308.024, 377.088, 507.352");
                }
                rise_transition ("delay_5x5") {
                    values ("62.8387, 82.7485, 122.485, 201.743, 359.88", \
                            "62.9485, 82.7828, 122.489, 201.742, 359.884", \
                            "64.0041, 83.6446, 123.03, 201.876, 359.879", \
                            "69.6921, 88.0918, 126.106, 203.801, 360.729", \
                            "90.4625, 108.801, 143.759, 215.584, 366.228");
                }
                cell_fall ("delay_5x5") {
                    values ("77.875, 91.332, 117.694, 169.401, 271.34", \
                            "93.395, 106.853, 133.22, 184.929, 286.889", \
                            "123.087, 136.835, 163.443, 215.191, 317.183", \
                            "179.51, 193.917, 221.445, 274.536, 377.05", \
                            "276.864, 296.664, 330.378, 387.767, 493.946");
                }
                fall_transition ("delay_5x5") {
                    values ("58.726, 75.8021, 109.575, 176.41, 308.95", \
                            "58.904, 75.8862, 109.571, 176.41, 308.95", \
                            "60.3252, 77.1269, 110.466, 176.769, 308.951", \
                            "67.8907, 83.3225, 115.107, 179.747, 310.469", \
                            "92.2538, 108.615, 138.364, 196.422, 319.147");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_5x5") {
                    values ("0.000716764, 0.000726174, 0.000736533, 0.000746747, 0.000757424", \
                            "0.000716721, 0.00072571, 0.00073599, 0.000746889, 0.000758451", \
                            "0.000717585, 0.000725549, 0.000735119, 0.000745322, 0.000755255", \
                            "0.000720182, 0.000726542, 0.000735031, 0.0007446, 0.000754262", \
                            "0.000725267, 0.000729577, 0.000736016, 0.000744465, 0.000753428");
                }
                fall_power ("energy_5x5") {
                    values ("0.000291123, 0.000306825, 0.000322975, 0.000337711, 0.000349356", \
                            "0.000291016, 0.000306141, 0.000322023, 0.000336792, 0.000348511", \
                            "0.000291641, 0.000305698, 0.000321114, 0.000335872, 0.000347651", \
                            "0.000293911, 0.000305874, 0.000319964, 0.000334086, 0.000346001", \
                            "0.000299115, 0.000308026, 0.000319559, 0.000332202, 0.000343548");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("85.8089, 103, 135.911, 200.062, 326.706", \
                            "97.673, 114.851, 147.794, 212.006, 338.733", \
                            "120.73, 138.098, 171.251, 235.539, 362.333", \
                            "164.095, 182.22, 216.09, 281.499, 408.678", \
                            "235.513, 258.574, 299.216, 368.889, 498.882");
                }
                rise_transition ("delay_5x5") {
                    values ("58.7982, 78.4467, 117.837, 196.653, 354.257", \
                            "58.9737, 78.5139, 117.845, 196.655, 354.253", \
                            "60.186, 79.4932, 118.477, 196.836, 354.258", \
                            "67.0112, 84.7825, 121.973, 198.873, 355.181", \
                            "88.7222, 106.761, 141.107, 211.686, 361.012");
                }
                cell_fall ("delay_5x5") {
                    values ("69.9328, 83.406, 109.786, 161.516, 263.475", \
                            "82.8593, 96.3194, 122.697, 174.436, 276.401", \
                            "108.566, 122.203, 148.813, 200.494, 302.407", \
                            "158.128, 172.851, 200.164, 252.656, 354.846", \
                            "240.658, 260.303, 295.73, 354.251, 458.828");
                }
                fall_transition ("delay_5x5") {
                    values ("58.7165, 75.8007, 109.577, 176.407, 308.952", \
                            "59.0194, 75.998, 109.627, 176.408, 308.945", \
                            "61.2782, 77.6916, 110.681, 176.903, 308.96", \
                            "73.5162, 88.3761, 118.452, 180.758, 310.562", \
                            "99.991, 117.27, 146.781, 203.547, 322.475");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("energy_5x5") {
                    values ("0.000621459, 0.000625843, 0.000630586, 0.000634812, 0.000639329", \
                            "0.00061986, 0.000624239, 0.000629292, 0.000634588, 0.000640255", \
                            "0.000618452, 0.000622171, 0.000626984, 0.000632045, 0.000636507", \
                            "0.000618151, 0.00062084, 0.000624908, 0.000629719, 0.000634361", \
                            "0.000619494, 0.000620933, 0.000623586, 0.000627587, 0.000631818");
                }
                fall_power ("energy_5x5") {
                    values ("0.000290843, 0.000306515, 0.000322777, 0.000337685, 0.000349535", \
                            "0.000289629, 0.000304927, 0.000321248, 0.000336416, 0.000348464", \
                            "0.000288466, 0.000302793, 0.000318803, 0.000334261, 0.000346813", \
                            "0.000288808, 0.000301038, 0.000315845, 0.000331115, 0.000344175", \
                            "0.000292645, 0.000301735, 0.000313827, 0.000327477, 0.000340253");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("69.9137, 86.2351, 118.46, 182.199, 308.72", \
                            "76.0022, 92.291, 124.539, 188.346, 314.992", \
                            "89.1623, 105.26, 137.426, 201.12, 327.726", \
                            "114.804, 131.856, 164.316, 227.603, 353.919", \
                            "156.165, 177.179, 214.279, 281.524, 407.71");
                }
                rise_transition ("delay_5x5") {
                    values ("62.699, 82.7026, 122.482, 201.743, 359.883", \
                            "62.5023, 82.6354, 122.446, 201.739, 359.884", \
                            "63.5062, 83.0759, 122.46, 201.836, 359.865", \
                            "72.5658, 90.1186, 126.772, 203.423, 360.28", \
                            "99.2686, 115.694, 149.016, 217.491, 366.328");
                }
                cell_fall ("delay_5x5") {
                    values ("25.4918, 28.2821, 33.67, 44.0233, 64.4223", \
                            "39.6828, 43.1671, 49.1419, 60.0638, 80.9209", \
                            "62.4317, 67.9671, 77.1316, 90.4984, 112.726", \
                            "101.158, 109.051, 122.076, 143.043, 172.732", \
                            "166.111, 178.921, 199.015, 228.802, 273.678");
                }
                fall_transition ("delay_5x5") {
                    values ("12.2714, 15.6937, 22.697, 37.0717, 66.1673", \
                            "16.5281, 19.4293, 25.4807, 38.7845, 67.1259", \
                            "25.0942, 28.7984, 34.7556, 46.2547, 71.4879", \
                            "38.3537, 43.3314, 52.4293, 65.8654, 88.4177", \
                            "64.4635, 69.9466, 80.0463, 98.8965, 128.232");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("energy_5x5") {
                    values ("0.000822099, 0.000829794, 0.000838938, 0.000848087, 0.000856974", \
                            "0.000816346, 0.00082404, 0.000833515, 0.000843884, 0.000853901", \
                            "0.000811435, 0.000818449, 0.000827559, 0.000838312, 0.000849555", \
                            "0.000809072, 0.000815057, 0.000823141, 0.00083288, 0.000844012", \
                            "0.000812502, 0.000816577, 0.000822631, 0.000830745, 0.000840028");
                }
                fall_power ("energy_5x5") {
                    values ("-6.66934e-05, -6.17443e-05, -5.64089e-05, -5.18777e-05, -4.86731e-05", \
                            "-7.78978e-05, -7.14962e-05, -6.37776e-05, -5.65379e-05, -5.10529e-05", \
                            "-9.12351e-05, -8.46145e-05, -7.53658e-05, -6.53813e-05, -5.68641e-05", \
                            "-0.000102465, -9.7143e-05, -8.89879e-05, -7.80295e-05, -6.66644e-05", \
                            "-0.0001074, -0.000104378, -9.90784e-05, -9.06696e-05, -7.9653e-05");
                }
            }
        }
    }

    cell ("eg_maj3_1") {
        area : 11.2608;
        cell_leakage_power : 4.79044;
        leakage_power () {
            when : "!A & !B & !C";
            value : 3.75833;
        }
        leakage_power () {
            when : "!A & !B & C";
            value : 3.92873;
        }
        leakage_power () {
            when : "!A & B & !C";
            value : 3.90318;
        }
        leakage_power () {
            when : "!A & B & C";
            value : 7.4148;
        }
        leakage_power () {
            when : "A & !B & !C";
            value : 3.91902;
        }
        leakage_power () {
            when : "A & !B & C";
            value : 6.51565;
        }
        leakage_power () {
            when : "A & B & !C";
            value : 6.3077;
        }
        leakage_power () {
            when : "A & B & C";
            value : 2.57609;
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : primary_power;
        }
        pg_pin ("VGND") {
            voltage_name : "VGND";
            pg_type : primary_ground;
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
            pg_type : nwell;
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
            pg_type : pwell;
        }
        pin ("A") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00225278;
            rise_capacitance : 0.00221658;
            fall_capacitance : 0.00228898;
            max_transition : 240;
        }
        pin ("B") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00265031;
            rise_capacitance : 0.00262381;
            fall_capacitance : 0.00267682;
            max_transition : 240;
        }
        pin ("C") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00118613;
            rise_capacitance : 0.00117085;
            fall_capacitance : 0.00120141;
            max_transition : 240;
        }
        pin ("X") {
            direction : output;
            function : "(A & B) | (A & C) | (B & C)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0176;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("135.38, 145.552, 164.647, 201.926, 275.989", \
                            "151.442, 161.614, 180.704, 217.987, 292.029", \
                            "182.416, 192.585, 211.668, 248.905, 322.82", \
                            "240.436, 250.661, 269.768, 307.047, 381.043", \
                            "346.787, 357.358, 376.629, 413.885, 487.779");
                }
                rise_transition ("delay_5x5") {
                    values ("32.6144, 44.4659, 69.7587, 122.418, 229.112", \
                            "32.6178, 44.4696, 69.7574, 122.413, 229.12", \
                            "32.666, 44.4965, 69.7664, 122.407, 229.107", \
                            "33.0925, 44.8041, 69.9261, 122.45, 229.116", \
                            "35.5644, 46.512, 70.7912, 122.702, 229.143");
                }
                cell_fall ("delay_5x5") {
                    values ("177.131, 186.636, 201.115, 224.911, 267.911", \
                            "188.851, 198.309, 212.783, 236.606, 279.694", \
                            "211.543, 220.929, 235.42, 259.253, 302.33", \
                            "254.466, 263.713, 278.211, 302.105, 345.224", \
                            "333.654, 342.817, 357.358, 381.391, 424.576");
                }
                fall_transition ("delay_5x5") {
                    values ("28.6053, 35.0374, 48.0186, 75.0868, 131.845", \
                            "28.6071, 35.0403, 48.0217, 75.1013, 131.833", \
                            "28.6156, 35.0561, 48.0286, 75.1021, 131.85", \
                            "28.8644, 35.2848, 48.217, 75.2302, 131.901", \
                            "30.0086, 36.2434, 48.9274, 75.6631, 132.082");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    values ("0.00037789, 0.000387049, 0.000395892, 0.000403793, 0.000408539", \
                            "0.000376727, 0.000385526, 0.000394329, 0.000401385, 0.000406546", \
                            "0.000375196, 0.000383185, 0.000391238, 0.000397893, 0.0004024", \
                            "0.000373019, 0.000379847, 0.000387355, 0.000394646, 0.000401943", \
                            "0.000371659, 0.000377113, 0.000383376, 0.000389752, 0.000394193");
                }
                fall_power ("energy_5x5") {
                    values ("0.0010972, 0.00111299, 0.0011296, 0.00114599, 0.00116052", \
                            "0.00109755, 0.00111226, 0.00112833, 0.00114499, 0.0011602", \
                            "0.00109859, 0.00111155, 0.00112657, 0.00114193, 0.00115596", \
                            "0.00110086, 0.00111144, 0.0011247, 0.00113871, 0.00115235", \
                            "0.0011044, 0.00111216, 0.00112279, 0.00113545, 0.00114796");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("140.912, 151.715, 171.058, 208.192, 281.95", \
                            "156.432, 167.238, 186.586, 223.733, 297.476", \
                            "186.767, 197.578, 216.929, 254.027, 327.673", \
                            "243.937, 254.872, 274.32, 311.459, 385.151", \
                            "348.324, 360.013, 379.969, 417.249, 490.848");
                }
                rise_transition ("delay_5x5") {
                    values ("35.6044, 46.5944, 70.5024, 121.98, 228.133", \
                            "35.6113, 46.6006, 70.5041, 121.979, 228.142", \
                            "35.6949, 46.6613, 70.5325, 121.988, 228.145", \
                            "36.3303, 47.2214, 70.9014, 122.15, 228.187", \
                            "39.8094, 50.2029, 72.7275, 122.867, 228.412");
                }
                cell_fall ("delay_5x5") {
                    values ("177.315, 188.285, 204.439, 229.659, 273.325", \
                            "188.628, 199.493, 215.58, 240.795, 284.525", \
                            "210.929, 221.627, 237.64, 262.794, 306.451", \
                            "253.416, 263.904, 279.837, 305.027, 348.711", \
                            "331.442, 341.987, 358.054, 383.41, 427.139");
                }
                fall_transition ("delay_5x5") {
                    values ("32.6682, 38.6886, 50.8484, 76.5346, 131.538", \
                            "32.6708, 38.6888, 50.8505, 76.546, 131.55", \
                            "32.6884, 38.7088, 50.8645, 76.557, 131.548", \
                            "33.0644, 39.0683, 51.1883, 76.7906, 131.667", \
                            "35.1332, 40.8474, 52.5349, 77.6377, 132.083");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    values ("0.000285561, 0.000288821, 0.000292536, 0.000296962, 0.000300664", \
                            "0.000276231, 0.000279496, 0.000283517, 0.000287427, 0.000291369", \
                            "0.000263272, 0.000266457, 0.000270048, 0.000273698, 0.00027792", \
                            "0.000247709, 0.000250564, 0.000254019, 0.00025797, 0.000263192", \
                            "0.000232582, 0.000235353, 0.000238613, 0.000242224, 0.000245315");
                }
                fall_power ("energy_5x5") {
                    values ("0.00107266, 0.00108115, 0.00109098, 0.0011008, 0.00110945", \
                            "0.00106751, 0.00107524, 0.0010846, 0.00109454, 0.00110372", \
                            "0.00106183, 0.0010683, 0.00107666, 0.00108542, 0.00109331", \
                            "0.00105647, 0.0010615, 0.00106835, 0.00107598, 0.00108324", \
                            "0.00105211, 0.00105558, 0.0010608, 0.00106727, 0.00107334");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("120.828, 132.686, 152.466, 189.622, 263.255", \
                            "133.683, 145.539, 165.305, 202.446, 276.109", \
                            "159.683, 171.616, 191.395, 228.528, 302.164", \
                            "210.544, 222.847, 242.818, 279.964, 353.539", \
                            "300.692, 315.355, 336.697, 374.129, 447.663");
                }
                rise_transition ("delay_5x5") {
                    values ("40.0868, 50.5266, 72.4385, 122.427, 228.169", \
                            "40.1273, 50.5703, 72.4677, 122.428, 228.17", \
                            "40.4984, 50.869, 72.6379, 122.472, 228.176", \
                            "42.082, 52.1932, 73.476, 122.744, 228.223", \
                            "50.7797, 59.8198, 78.6187, 124.521, 228.599");
                }
                cell_fall ("delay_5x5") {
                    values ("158.298, 168.538, 183.944, 208.388, 251.193", \
                            "167.014, 177.181, 192.533, 216.946, 259.746", \
                            "185.041, 195.111, 210.371, 234.734, 277.484", \
                            "221.658, 231.658, 246.897, 271.234, 314.016", \
                            "291.486, 301.909, 317.568, 342.267, 385.152");
                }
                fall_transition ("delay_5x5") {
                    values ("34.5404, 40.3877, 52.0446, 77.1887, 131.786", \
                            "34.6568, 40.4433, 52.0763, 77.2056, 131.802", \
                            "34.8997, 40.5799, 52.1397, 77.2269, 131.797", \
                            "35.6369, 41.1201, 52.5052, 77.4605, 131.938", \
                            "39.2712, 43.9684, 54.5659, 78.7796, 132.632");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("energy_5x5") {
                    values ("0.000411996, 0.000414881, 0.000418256, 0.000421482, 0.000423434", \
                            "0.000407396, 0.000410096, 0.000413357, 0.000416592, 0.000419924", \
                            "0.000400282, 0.000402807, 0.000405823, 0.000409008, 0.00041127", \
                            "0.000392534, 0.000394859, 0.000397739, 0.000400585, 0.000402517", \
                            "0.000386537, 0.000388648, 0.000391213, 0.000394034, 0.00039649");
                }
                fall_power ("energy_5x5") {
                    values ("0.000856728, 0.000862177, 0.0008686, 0.000874711, 0.000879022", \
                            "0.000853924, 0.000859018, 0.000865036, 0.000871176, 0.000875377", \
                            "0.000850145, 0.000854649, 0.000860082, 0.000865922, 0.000871109", \
                            "0.000845933, 0.000849736, 0.000854584, 0.00085969, 0.000864081", \
                            "0.000843182, 0.000846216, 0.000850369, 0.00085514, 0.000859031");
                }
            }
        }
    }
}
