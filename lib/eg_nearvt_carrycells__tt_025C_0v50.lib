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
            capacitance : 0.00110463;
            rise_capacitance : 0.00109616;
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
            capacitance : 0.0011395;
            rise_capacitance : 0.00112512;
            fall_capacitance : 0.00115388;
            max_transition : 240;
        }
        pin ("B") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0011491;
            rise_capacitance : 0.00112377;
            fall_capacitance : 0.00117443;
            max_transition : 240;
        }
        pin ("C") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00112028;
            rise_capacitance : 0.00109506;
            fall_capacitance : 0.00114549;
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
}
