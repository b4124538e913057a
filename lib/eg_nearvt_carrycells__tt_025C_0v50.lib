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
        index_2 ("0.0013, 0.0026, 0.0052, 0.0104, 0.0208");
    }
    power_lut_template ("energy_5x5") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("15, 30, 60, 120, 240");
        index_2 ("0.0013, 0.0026, 0.0052, 0.0104, 0.0208");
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
            capacitance : 0.001298;
            rise_capacitance : 0.00129827;
            fall_capacitance : 0.00129772;
            max_transition : 240;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0208;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("34.0046, 44.9924, 66.7591, 110.195, 196.976", \
                            "45.4535, 56.7413, 78.8264, 122.267, 209.075", \
                            "65.6755, 79.1152, 102.105, 146.406, 233.273", \
                            "97.6283, 116.073, 145.503, 192.762, 281.504", \
                            "144.937, 173.683, 215.243, 277.453, 374.03");
                }
                rise_transition ("delay_5x5") {
                    values ("27.7586, 43.3576, 74.7199, 137.754, 263.935", \
                            "30.022, 44.69, 75.3435, 137.969, 263.936", \
                            "37.8566, 50.9362, 79.3091, 139.449, 264.486", \
                            "55.4591, 68.9034, 93.859, 148.936, 267.838", \
                            "91.0366, 104.957, 131.409, 180.572, 288.495");
                }
                cell_fall ("delay_5x5") {
                    values ("32.5194, 40.7335, 56.7598, 88.705, 152.497", \
                            "47.8061, 56.5105, 73.1271, 105.162, 168.968", \
                            "75.0694, 86.3274, 104.422, 137.824, 201.957", \
                            "118.953, 136.272, 162.516, 200.114, 267.163", \
                            "194.227, 219.113, 257.12, 314.02, 391.441");
                }
                fall_transition ("delay_5x5") {
                    values ("20.4453, 31.4789, 53.872, 99.0837, 189.775", \
                            "23.3482, 33.4313, 54.9632, 99.5373, 189.777", \
                            "32.6323, 41.464, 60.1619, 102.124, 190.893", \
                            "48.9883, 60.6602, 78.329, 114.425, 196.591", \
                            "75.4573, 90.4933, 116.307, 152.413, 223.377");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    values ("0.000306331, 0.000307793, 0.000308881, 0.000309732, 0.000309809", \
                            "0.00030377, 0.000305556, 0.000307259, 0.000308286, 0.000308903", \
                            "0.000301042, 0.000303038, 0.000304891, 0.000306643, 0.00030739", \
                            "0.000299036, 0.000300777, 0.00030279, 0.000304511, 0.000305614", \
                            "0.000298969, 0.00029998, 0.000301423, 0.000302969, 0.000304211");
                }
                fall_power ("energy_5x5") {
                    values ("-1.31779e-05, -1.07467e-05, -8.77077e-06, -7.41963e-06, -6.73285e-06", \
                            "-1.77595e-05, -1.45675e-05, -1.14229e-05, -9.1497e-06, -7.78907e-06", \
                            "-2.28642e-05, -1.9368e-05, -1.54817e-05, -1.19912e-05, -9.63692e-06", \
                            "-2.73493e-05, -2.42897e-05, -2.04111e-05, -1.62081e-05, -1.2678e-05", \
                            "-3.00236e-05, -2.79247e-05, -2.49146e-05, -2.11096e-05, -1.70319e-05");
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
            capacitance : 0.0013507;
            rise_capacitance : 0.00135073;
            fall_capacitance : 0.00135067;
            max_transition : 240;
        }
        pin ("B") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001322;
            rise_capacitance : 0.00133565;
            fall_capacitance : 0.00130834;
            max_transition : 240;
        }
        pin ("C") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00127181;
            rise_capacitance : 0.00128784;
            fall_capacitance : 0.00125578;
            max_transition : 240;
        }
        pin ("Y") {
            direction : output;
            function : "!(A & B & C)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0208;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("41.9003, 52.8184, 74.5767, 117.995, 204.743", \
                            "53.5228, 64.7193, 86.6453, 130.077, 216.851", \
                            "75.4278, 87.5242, 110.096, 154.234, 241.028", \
                            "110.869, 127.133, 154.528, 200.722, 289.286", \
                            "165.575, 189.612, 227.346, 286.931, 381.887");
                }
                rise_transition ("delay_5x5") {
                    values ("38.574, 54.2239, 85.6231, 148.672, 274.813", \
                            "40.1011, 55.1235, 86.1653, 148.832, 274.814", \
                            "46.6959, 60.4417, 89.3651, 150.171, 275.298", \
                            "64.7811, 77.4207, 102.782, 158.821, 278.442", \
                            "100.896, 114.295, 140.217, 189.103, 298.242");
                }
                cell_fall ("delay_5x5") {
                    values ("77.0618, 100.931, 148.423, 243.128, 432.28", \
                            "88.007, 111.936, 159.519, 254.309, 443.535", \
                            "110.344, 134.484, 182.142, 276.957, 466.221", \
                            "153.737, 179.336, 227.666, 322.883, 511.97", \
                            "227.339, 259.195, 316.029, 414.303, 604.504");
                }
                fall_transition ("delay_5x5") {
                    values ("73.7415, 103.78, 163.837, 283.939, 524.13", \
                            "73.9513, 103.87, 163.833, 283.942, 524.133", \
                            "76.2035, 104.98, 164.326, 284.002, 524.136", \
                            "87.4466, 113.927, 169.132, 285.514, 524.423", \
                            "113.59, 140.768, 191.718, 299.346, 528.293");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    values ("0.000376415, 0.00037767, 0.000378826, 0.000379488, 0.000379517", \
                            "0.000373537, 0.000375412, 0.000377228, 0.00037847, 0.000378859", \
                            "0.000369776, 0.000372036, 0.000374497, 0.000376559, 0.000377343", \
                            "0.000366424, 0.000368484, 0.000371175, 0.000373627, 0.000375511", \
                            "0.00036565, 0.000366945, 0.000368956, 0.000371343, 0.000373246");
                }
                fall_power ("energy_5x5") {
                    values ("0.000154098, 0.000155479, 0.000156564, 0.000156927, 0.000155944", \
                            "0.000149674, 0.000151756, 0.000153829, 0.000155016, 0.000154681", \
                            "0.000144093, 0.000146606, 0.000149461, 0.000151783, 0.000152411", \
                            "0.000138363, 0.000140674, 0.000143683, 0.00014676, 0.000148571", \
                            "0.000133608, 0.000135181, 0.000137501, 0.000140276, 0.000142644");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("45.2697, 56.3551, 78.3506, 122.067, 209.153", \
                            "57.02, 68.3319, 90.422, 134.143, 221.243", \
                            "79.4627, 91.3237, 114.012, 158.33, 245.418", \
                            "116.731, 132.341, 158.973, 204.986, 293.745", \
                            "175.087, 197.423, 233.734, 292.171, 386.524");
                }
                rise_transition ("delay_5x5") {
                    values ("41.075, 56.8831, 88.5235, 151.853, 278.33", \
                            "42.1856, 57.6177, 89.0029, 151.972, 278.321", \
                            "47.8529, 62.1669, 91.6952, 153.23, 278.769", \
                            "64.5769, 77.7195, 104.177, 161.205, 281.753", \
                            "98.1454, 112.879, 140.093, 190.265, 300.804");
                }
                cell_fall ("delay_5x5") {
                    values ("91.1301, 114.876, 162.249, 256.862, 445.949", \
                            "104.411, 128.207, 175.639, 270.297, 459.43", \
                            "130.596, 154.654, 202.193, 296.93, 486.12", \
                            "180.804, 205.85, 254.448, 349.874, 539.169", \
                            "267.655, 299.608, 354.495, 453.269, 644.862");
                }
                fall_transition ("delay_5x5") {
                    values ("73.7467, 103.781, 163.837, 283.939, 524.132", \
                            "73.8536, 103.799, 163.838, 283.939, 524.134", \
                            "74.9593, 104.58, 164.213, 283.948, 524.136", \
                            "82.1795, 109.787, 167.104, 285.306, 524.307", \
                            "103.924, 131.777, 185.114, 294.79, 527.873");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    values ("0.00047124, 0.000477387, 0.000484052, 0.000490671, 0.000496828", \
                            "0.000469508, 0.000475825, 0.000482785, 0.000489654, 0.000495971", \
                            "0.000467564, 0.000473826, 0.00048098, 0.000488269, 0.000494707", \
                            "0.00046658, 0.000472218, 0.000479197, 0.000486461, 0.000493479", \
                            "0.000468729, 0.000473056, 0.000478895, 0.000485759, 0.000492372");
                }
                fall_power ("energy_5x5") {
                    values ("0.000158303, 0.000158944, 0.000159354, 0.000159204, 0.00015765", \
                            "0.000155791, 0.000156776, 0.000157604, 0.000157743, 0.000156677", \
                            "0.000152487, 0.000153698, 0.00015501, 0.000155844, 0.000155205", \
                            "0.000148729, 0.000149819, 0.000151183, 0.000152343, 0.000152453", \
                            "0.000144505, 0.000145368, 0.000146481, 0.000147572, 0.000148026");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("47.0946, 58.3836, 80.6693, 124.755, 212.245", \
                            "58.9472, 70.4156, 92.7491, 136.825, 224.33", \
                            "81.7406, 93.576, 116.453, 161.036, 248.515", \
                            "120.209, 135.546, 161.821, 207.848, 296.896", \
                            "180.935, 202.426, 237.981, 295.764, 389.839");
                }
                rise_transition ("delay_5x5") {
                    values ("42.9177, 58.8321, 90.6216, 154.124, 280.807", \
                            "43.7768, 59.4468, 91.0463, 154.214, 280.817", \
                            "48.822, 63.4585, 93.3749, 155.396, 281.2", \
                            "64.5565, 78.0238, 105.113, 162.801, 284.072", \
                            "96.3728, 111.745, 139.701, 190.837, 302.434");
                }
                cell_fall ("delay_5x5") {
                    values ("97.933, 121.669, 169.023, 263.579, 452.632", \
                            "112.918, 136.694, 184.104, 278.745, 467.871", \
                            "141.132, 165.067, 212.545, 307.259, 496.433", \
                            "193.488, 218.084, 266.414, 361.598, 550.846", \
                            "285.764, 315.591, 368.159, 466.018, 657.172");
                }
                fall_transition ("delay_5x5") {
                    values ("73.7465, 103.78, 163.838, 283.941, 524.133", \
                            "73.7706, 103.782, 163.839, 283.941, 524.135", \
                            "74.4807, 104.291, 164.045, 283.943, 524.136", \
                            "78.5392, 107.408, 166.092, 284.987, 524.224", \
                            "96.443, 124.835, 179.624, 292.163, 527.261");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("energy_5x5") {
                    values ("0.000543962, 0.000556191, 0.000569578, 0.000583293, 0.000596702", \
                            "0.000543505, 0.000555414, 0.000568686, 0.000582321, 0.000595695", \
                            "0.000543727, 0.000555, 0.000567932, 0.000581502, 0.000594631", \
                            "0.000545729, 0.000555703, 0.00056789, 0.000580889, 0.000594103", \
                            "0.000551724, 0.000559487, 0.000569825, 0.000581904, 0.000594198");
                }
                fall_power ("energy_5x5") {
                    values ("0.000156399, 0.000156914, 0.000157076, 0.000156577, 0.00015528", \
                            "0.000154061, 0.000154928, 0.000155705, 0.000155788, 0.000154677", \
                            "0.000150921, 0.000152004, 0.000153156, 0.000153785, 0.000153138", \
                            "0.000147338, 0.000148335, 0.000149597, 0.000150656, 0.000150677", \
                            "0.00014313, 0.000143913, 0.000144914, 0.000145841, 0.000146085");
                }
            }
        }
    }
}
