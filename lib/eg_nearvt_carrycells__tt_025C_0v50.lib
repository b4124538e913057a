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
            capacitance : 0.00114723;
            rise_capacitance : 0.00113293;
            fall_capacitance : 0.00116154;
            max_transition : 240;
        }
        pin ("B") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00114572;
            rise_capacitance : 0.00112032;
            fall_capacitance : 0.00117112;
            max_transition : 240;
        }
        pin ("C") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00111815;
            rise_capacitance : 0.0010929;
            fall_capacitance : 0.00114339;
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
                    values ("40.2679, 49.5289, 67.9606, 104.723, 178.145", \
                            "51.8308, 61.3525, 80.0182, 116.798, 190.243", \
                            "73.4457, 83.9857, 103.268, 140.843, 214.41", \
                            "108.133, 122.433, 146.724, 186.959, 262.337", \
                            "161.274, 182.802, 216.652, 270.009, 354.174");
                }
                rise_transition ("delay_5x5") {
                    values ("35.8708, 49.1051, 75.6521, 128.974, 235.713", \
                            "37.497, 50.1268, 76.2503, 129.221, 235.714", \
                            "44.2882, 55.7676, 80.0155, 130.813, 236.425", \
                            "62.2029, 73.1654, 94.3157, 140.78, 240.422", \
                            "98.118, 109.544, 131.814, 173.41, 263.098");
                }
                cell_fall ("delay_5x5") {
                    values ("73.6031, 93.854, 134.108, 214.302, 374.402", \
                            "84.4856, 104.796, 145.145, 225.446, 385.626", \
                            "106.721, 127.229, 167.719, 248.047, 408.285", \
                            "149.516, 171.747, 213.041, 293.909, 454.023", \
                            "222.006, 249.638, 299.553, 384.835, 546.369");
                }
                fall_transition ("delay_5x5") {
                    values ("68.5949, 94.0176, 144.838, 246.464, 449.709", \
                            "68.8318, 94.1382, 144.84, 246.464, 449.708", \
                            "71.3252, 95.4581, 145.459, 246.607, 449.709", \
                            "82.8746, 105.057, 151.376, 248.581, 450.239", \
                            "108.382, 132.108, 175.273, 264.989, 455.568");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    values ("0.00037365, 0.000375025, 0.000376184, 0.000377172, 0.000377314", \
                            "0.000370432, 0.000372367, 0.000374436, 0.000375869, 0.000376651", \
                            "0.000366346, 0.000368646, 0.000371235, 0.000373723, 0.00037516", \
                            "0.000362809, 0.000364879, 0.000367623, 0.000370721, 0.000372643", \
                            "0.00036198, 0.000363225, 0.000365249, 0.000367777, 0.000370454");
                }
                fall_power ("energy_5x5") {
                    values ("0.000154487, 0.000156032, 0.000157385, 0.000158069, 0.000157554", \
                            "0.000149602, 0.00015182, 0.000154184, 0.000155846, 0.000156066", \
                            "0.000143588, 0.00014613, 0.000149257, 0.000152106, 0.000153446", \
                            "0.000137489, 0.000139825, 0.000142994, 0.00014648, 0.000149085", \
                            "0.000132526, 0.000134132, 0.000136563, 0.000139628, 0.000142592");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("43.3131, 52.7124, 71.3581, 108.402, 182.144", \
                            "55.0114, 64.6316, 83.428, 120.474, 194.233", \
                            "77.2565, 87.5051, 106.831, 144.588, 218.419", \
                            "113.748, 127.418, 151.025, 190.867, 266.443", \
                            "170.658, 190.533, 222.939, 275.176, 358.496");
                }
                rise_transition ("delay_5x5") {
                    values ("38.3605, 51.7374, 78.5004, 132.094, 239.145", \
                            "39.5778, 52.56, 79.0485, 132.302, 239.147", \
                            "45.4742, 57.4651, 82.2899, 133.774, 239.814", \
                            "62.207, 73.5584, 95.5967, 143.07, 243.586", \
                            "95.5519, 108.29, 131.792, 174.414, 265.507");
                }
                cell_fall ("delay_5x5") {
                    values ("86.959, 107.065, 147.17, 227.245, 387.26", \
                            "100.238, 120.388, 160.549, 240.673, 400.73", \
                            "126.361, 146.782, 187.087, 267.292, 427.413", \
                            "176.292, 197.728, 239.074, 320.197, 480.448", \
                            "261.765, 289.497, 337.932, 422.87, 585.84");
                }
                fall_transition ("delay_5x5") {
                    values ("68.6033, 94.018, 144.838, 246.465, 449.708", \
                            "68.7344, 94.0585, 144.837, 246.465, 449.708", \
                            "69.9244, 94.932, 145.325, 246.528, 449.709", \
                            "77.5316, 100.752, 148.76, 248.203, 450.132", \
                            "98.7759, 122.984, 168.28, 259.973, 454.566");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    values ("0.000462009, 0.00046803, 0.00047454, 0.000481337, 0.000487544", \
                            "0.000460292, 0.000466397, 0.000473318, 0.000480194, 0.000486772", \
                            "0.000458453, 0.000464433, 0.000471424, 0.000478805, 0.000485653", \
                            "0.00045772, 0.000463035, 0.000469721, 0.000477237, 0.000484085", \
                            "0.000460283, 0.000464183, 0.000469719, 0.00047635, 0.000483443");
                }
                fall_power ("energy_5x5") {
                    values ("0.000159455, 0.000160097, 0.000160597, 0.000160591, 0.000159422", \
                            "0.000156939, 0.000157865, 0.000158773, 0.000159098, 0.000158352", \
                            "0.000153697, 0.000154798, 0.000156077, 0.000157087, 0.000156827", \
                            "0.00015003, 0.000151013, 0.000152277, 0.000153502, 0.000153959", \
                            "0.000145941, 0.000146692, 0.000147717, 0.000148814, 0.000149442");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("45.121, 54.7046, 73.6226, 111.017, 185.167", \
                            "56.9296, 66.6926, 85.7046, 123.087, 197.243", \
                            "79.5825, 89.7806, 109.24, 147.251, 221.435", \
                            "117.335, 130.725, 153.968, 193.693, 269.542", \
                            "176.769, 195.793, 227.404, 278.972, 361.814");
                }
                rise_transition ("delay_5x5") {
                    values ("40.191, 53.6672, 80.567, 134.335, 241.581", \
                            "41.1252, 54.3305, 81.0539, 134.502, 241.583", \
                            "46.3771, 58.6652, 83.8598, 135.853, 242.193", \
                            "62.1411, 73.7347, 96.3508, 144.527, 245.743", \
                            "93.5797, 106.95, 131.278, 174.721, 266.897");
                }
                cell_fall ("delay_5x5") {
                    values ("93.8287, 113.927, 154.016, 234.047, 394.017", \
                            "108.808, 128.944, 169.086, 249.189, 409.239", \
                            "136.976, 157.29, 197.508, 277.69, 437.795", \
                            "189.19, 210.126, 251.158, 331.998, 492.191", \
                            "280.315, 306.251, 352.045, 435.79, 598.309");
                }
                fall_transition ("delay_5x5") {
                    values ("68.6033, 94.0179, 144.838, 246.465, 449.707", \
                            "68.6382, 94.0204, 144.837, 246.466, 449.709", \
                            "69.3894, 94.5919, 145.126, 246.474, 449.71", \
                            "73.6726, 97.9614, 147.476, 247.766, 449.981", \
                            "91.3374, 115.801, 162.3, 256.455, 453.716");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("energy_5x5") {
                    values ("0.000533901, 0.000545883, 0.000559041, 0.000572902, 0.000586359", \
                            "0.000533579, 0.000545136, 0.000558274, 0.000571865, 0.000585462", \
                            "0.00053405, 0.000544927, 0.000557545, 0.000571156, 0.000584633", \
                            "0.000536528, 0.000545929, 0.000557707, 0.000570834, 0.000583841", \
                            "0.000543182, 0.000550274, 0.000560127, 0.000571833, 0.000584556");
                }
                fall_power ("energy_5x5") {
                    values ("0.00015754, 0.000158082, 0.000158371, 0.000158055, 0.000157012", \
                            "0.000155172, 0.000156026, 0.000156871, 0.000157134, 0.000156349", \
                            "0.000152079, 0.000153079, 0.000154213, 0.000155051, 0.000154747", \
                            "0.000148556, 0.000149461, 0.000150642, 0.000151752, 0.00015218", \
                            "0.000144448, 0.000145144, 0.000146085, 0.000147061, 0.000147504");
                }
            }
        }
    }

    cell ("eg_a21oi_1") {
        area : 7.5072;
        cell_leakage_power : 3.79259;
        leakage_power () {
            when : "!A1 & !A2 & !B1";
            value : 0.327838;
        }
        leakage_power () {
            when : "!A1 & !A2 & B1";
            value : 7.2751;
        }
        leakage_power () {
            when : "!A1 & A2 & !B1";
            value : 0.403585;
        }
        leakage_power () {
            when : "!A1 & A2 & B1";
            value : 7.2721;
        }
        leakage_power () {
            when : "A1 & !A2 & !B1";
            value : 0.419473;
        }
        leakage_power () {
            when : "A1 & !A2 & B1";
            value : 7.27205;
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
            capacitance : 0.00114821;
            rise_capacitance : 0.00112294;
            fall_capacitance : 0.00117348;
            max_transition : 240;
        }
        pin ("A2") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0011375;
            rise_capacitance : 0.00112323;
            fall_capacitance : 0.00115177;
            max_transition : 240;
        }
        pin ("B1") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00224991;
            rise_capacitance : 0.00222049;
            fall_capacitance : 0.00227934;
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
                    values ("93.3909, 110.813, 144.07, 208.672, 335.831", \
                            "105.33, 122.729, 155.999, 220.635, 347.857", \
                            "128.636, 146.183, 179.557, 244.239, 371.501", \
                            "172.702, 190.668, 224.733, 290.409, 417.935", \
                            "247.205, 269.532, 309.179, 378.165, 508.432");
                }
                rise_transition ("delay_5x5") {
                    values ("63.4184, 83.327, 123.061, 202.313, 360.448", \
                            "63.5174, 83.3576, 123.066, 202.315, 360.45", \
                            "64.5531, 84.2032, 123.591, 202.443, 360.447", \
                            "70.0903, 88.535, 126.607, 204.349, 361.28", \
                            "90.7638, 109.089, 144.066, 215.994, 366.734");
                }
                cell_fall ("delay_5x5") {
                    values ("78.7115, 92.1664, 118.528, 170.237, 272.181", \
                            "94.2111, 107.672, 134.04, 185.756, 287.723", \
                            "123.891, 137.637, 164.242, 216.001, 318.006", \
                            "180.323, 194.711, 222.234, 275.331, 377.854", \
                            "277.916, 297.637, 331.229, 388.56, 494.741");
                }
                fall_transition ("delay_5x5") {
                    values ("59.2639, 76.3365, 110.107, 176.94, 309.478", \
                            "59.4313, 76.4121, 110.102, 176.94, 309.479", \
                            "60.8345, 77.634, 110.983, 177.286, 309.482", \
                            "68.2502, 83.713, 115.556, 180.241, 310.984", \
                            "92.64, 108.941, 138.658, 196.765, 319.607");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_5x5") {
                    values ("0.000730629, 0.000740044, 0.000750378, 0.000760732, 0.00077147", \
                            "0.000730461, 0.000739426, 0.0007497, 0.000760604, 0.000772296", \
                            "0.000731035, 0.00073903, 0.000748614, 0.000758868, 0.0007689", \
                            "0.000733263, 0.000739672, 0.000748297, 0.0007581, 0.000767708", \
                            "0.000737993, 0.000742387, 0.000749002, 0.00075761, 0.000766773");
                }
                fall_power ("energy_5x5") {
                    values ("0.000291466, 0.000306942, 0.000322947, 0.000337676, 0.000349289", \
                            "0.00029109, 0.000306048, 0.000321836, 0.000336586, 0.000348381", \
                            "0.000291297, 0.000305252, 0.00032066, 0.000335496, 0.000347389", \
                            "0.000293016, 0.000304933, 0.000319095, 0.000333375, 0.0003455", \
                            "0.000297605, 0.000306545, 0.000318198, 0.000331066, 0.000342705");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("86.5699, 103.741, 136.642, 200.791, 327.438", \
                            "98.4276, 115.587, 148.522, 212.734, 339.463", \
                            "121.489, 138.837, 171.975, 236.263, 363.065", \
                            "164.9, 182.976, 216.827, 282.229, 409.406", \
                            "236.538, 259.504, 300.044, 369.633, 499.619");
                }
                rise_transition ("delay_5x5") {
                    values ("59.4217, 79.0744, 118.466, 197.282, 354.886", \
                            "59.5912, 79.1373, 118.474, 197.284, 354.883", \
                            "60.788, 80.106, 119.099, 197.46, 354.887", \
                            "67.5157, 85.3228, 122.557, 199.488, 355.805", \
                            "89.214, 107.234, 141.577, 212.216, 361.606");
                }
                cell_fall ("delay_5x5") {
                    values ("70.4911, 83.9599, 110.337, 162.065, 264.026", \
                            "83.4118, 96.8689, 123.245, 174.982, 276.951", \
                            "109.119, 122.753, 149.358, 201.037, 302.956", \
                            "158.745, 173.424, 200.711, 253.199, 355.388", \
                            "241.454, 261.052, 296.394, 354.814, 459.373");
                }
                fall_transition ("delay_5x5") {
                    values ("59.2546, 76.3349, 110.108, 176.937, 309.483", \
                            "59.5515, 76.5271, 110.157, 176.938, 309.477", \
                            "61.7734, 78.195, 111.203, 177.428, 309.492", \
                            "73.939, 88.7991, 118.902, 181.249, 311.086", \
                            "100.516, 117.715, 147.177, 203.962, 322.943");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("energy_5x5") {
                    values ("0.000634414, 0.000638908, 0.000643676, 0.000648072, 0.000652624", \
                            "0.00063288, 0.000637279, 0.000642347, 0.000647648, 0.00065345", \
                            "0.000631362, 0.000635161, 0.000639979, 0.000645035, 0.000649552", \
                            "0.000630951, 0.000633695, 0.000637858, 0.000642824, 0.000647356", \
                            "0.000632219, 0.000633713, 0.000636486, 0.000640547, 0.000644864");
                }
                fall_power ("energy_5x5") {
                    values ("0.000289384, 0.000304809, 0.000320884, 0.000335746, 0.000347526", \
                            "0.000288075, 0.00030313, 0.000319315, 0.000334383, 0.000346446", \
                            "0.000286772, 0.000300914, 0.00031681, 0.000332229, 0.000344765", \
                            "0.000286906, 0.000299006, 0.000313734, 0.000328986, 0.000342075", \
                            "0.000290489, 0.000299521, 0.000311577, 0.000325245, 0.000338067");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("70.3189, 86.631, 118.844, 182.573, 309.084", \
                            "76.4064, 92.6854, 124.921, 188.717, 315.353", \
                            "89.5608, 105.655, 137.81, 201.49, 328.092", \
                            "115.243, 132.271, 164.701, 227.979, 354.283", \
                            "156.726, 177.678, 214.711, 281.917, 408.077");
                }
                rise_transition ("delay_5x5") {
                    values ("63.284, 83.2839, 123.058, 202.315, 360.449", \
                            "63.0897, 83.2175, 123.023, 202.31, 360.452", \
                            "64.0773, 83.6477, 123.033, 202.407, 360.431", \
                            "73.1004, 90.6474, 127.319, 203.983, 360.844", \
                            "99.8033, 116.216, 149.53, 218.017, 366.88");
                }
                cell_fall ("delay_5x5") {
                    values ("25.5735, 28.3599, 33.7443, 44.0942, 64.4899", \
                            "39.7921, 43.2591, 49.2216, 60.1382, 80.9916", \
                            "62.6041, 68.1167, 77.2443, 90.5827, 112.802", \
                            "101.408, 109.269, 122.248, 143.177, 172.82", \
                            "166.529, 179.266, 199.269, 228.993, 273.819");
                }
                fall_transition ("delay_5x5") {
                    values ("12.3801, 15.8044, 22.8071, 37.186, 66.2696", \
                            "16.6249, 19.5293, 25.5835, 38.8921, 67.2365", \
                            "25.2334, 28.9096, 34.8507, 46.3534, 71.5926", \
                            "38.5274, 43.4926, 52.5678, 65.9632, 88.5114", \
                            "64.672, 70.1307, 80.2089, 99.0406, 128.333");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("energy_5x5") {
                    values ("0.000835424, 0.000843169, 0.000852168, 0.000861442, 0.00087027", \
                            "0.000829891, 0.000837466, 0.000846775, 0.000856934, 0.000866946", \
                            "0.00082498, 0.00083192, 0.000840829, 0.000851313, 0.0008625", \
                            "0.000822553, 0.000828437, 0.000836467, 0.000846245, 0.000856958", \
                            "0.000825928, 0.000829947, 0.000835992, 0.000843995, 0.000853173");
                }
                fall_power ("energy_5x5") {
                    values ("-7.28757e-05, -6.79996e-05, -6.27775e-05, -5.82532e-05, -5.51271e-05", \
                            "-8.40035e-05, -7.77145e-05, -7.00718e-05, -6.29741e-05, -5.7474e-05", \
                            "-9.72918e-05, -9.07412e-05, -8.15716e-05, -7.16731e-05, -6.32414e-05", \
                            "-0.000108538, -0.000103259, -9.51682e-05, -8.43029e-05, -7.30052e-05", \
                            "-0.000113512, -0.000110509, -0.000105267, -9.68915e-05, -8.5968e-05");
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
            value : 3.90317;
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
            capacitance : 0.00221759;
            rise_capacitance : 0.00218239;
            fall_capacitance : 0.00225279;
            max_transition : 240;
        }
        pin ("B") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00264984;
            rise_capacitance : 0.0026242;
            fall_capacitance : 0.00267548;
            max_transition : 240;
        }
        pin ("C") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00118642;
            rise_capacitance : 0.00117113;
            fall_capacitance : 0.00120171;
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
                    values ("134.207, 144.526, 163.892, 201.639, 276.328", \
                            "149.725, 160.036, 179.38, 217.103, 291.784", \
                            "179.701, 190.002, 209.329, 247.014, 321.59", \
                            "237.012, 247.354, 266.68, 304.351, 378.906", \
                            "342.457, 353.136, 372.581, 410.179, 484.598");
                }
                rise_transition ("delay_5x5") {
                    values ("33.2005, 45.1107, 70.6131, 123.621, 230.68", \
                            "33.1959, 45.1054, 70.6008, 123.603, 230.659", \
                            "33.2385, 45.1178, 70.5855, 123.575, 230.624", \
                            "33.6259, 45.3681, 70.6748, 123.543, 230.551", \
                            "36.2867, 47.1301, 71.4681, 123.672, 230.463");
                }
                cell_fall ("delay_5x5") {
                    values ("176.818, 186.387, 200.924, 224.757, 267.77", \
                            "188.537, 198.062, 212.593, 236.451, 279.551", \
                            "211.247, 220.692, 235.233, 259.101, 302.192", \
                            "254.215, 263.507, 278.049, 301.977, 345.106", \
                            "333.504, 342.701, 357.28, 381.317, 424.528");
                }
                fall_transition ("delay_5x5") {
                    values ("28.5027, 34.9206, 47.8745, 74.9101, 131.637", \
                            "28.5049, 34.9244, 47.878, 74.9216, 131.623", \
                            "28.5125, 34.9396, 47.8848, 74.9234, 131.643", \
                            "28.7647, 35.1658, 48.0747, 75.0493, 131.692", \
                            "29.911, 36.1297, 48.7872, 75.4806, 131.871");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    values ("0.000426864, 0.000448228, 0.000469236, 0.000487946, 0.000502327", \
                            "0.000425948, 0.000446007, 0.000466225, 0.000484275, 0.00049866", \
                            "0.000425846, 0.00044386, 0.000462812, 0.000480428, 0.000493853", \
                            "0.000426921, 0.000442005, 0.000458843, 0.000475438, 0.000490508", \
                            "0.000431437, 0.000442561, 0.000456198, 0.000470719, 0.000482619");
                }
                fall_power ("energy_5x5") {
                    values ("0.0011331, 0.0011491, 0.00116601, 0.00118264, 0.00119733", \
                            "0.00113349, 0.00114844, 0.00116478, 0.00118166, 0.00119711", \
                            "0.00113469, 0.00114798, 0.001163, 0.0011787, 0.00119287", \
                            "0.00113731, 0.001148, 0.0011614, 0.0011756, 0.00118918", \
                            "0.0011412, 0.001149, 0.00115978, 0.00117238, 0.00118519");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("134.254, 144.952, 164.2, 201.299, 275.022", \
                            "149.801, 160.5, 179.756, 216.855, 290.563", \
                            "180.052, 190.758, 210.01, 247.061, 320.67", \
                            "236.744, 247.579, 266.942, 304.023, 377.69", \
                            "339.19, 350.891, 370.815, 408.028, 481.625");
                }
                rise_transition ("delay_5x5") {
                    values ("35.0806, 46.138, 70.1818, 121.794, 228.028", \
                            "35.0906, 46.1465, 70.1844, 121.795, 228.019", \
                            "35.2105, 46.2293, 70.2271, 121.802, 228.032", \
                            "35.8753, 46.805, 70.5833, 121.959, 228.065", \
                            "39.7534, 50.1579, 72.6613, 122.768, 228.298");
                }
                cell_fall ("delay_5x5") {
                    values ("176.042, 187.141, 203.413, 228.706, 272.414", \
                            "187.488, 198.469, 214.673, 239.957, 283.727", \
                            "209.957, 220.76, 236.873, 262.099, 305.797", \
                            "252.624, 263.206, 279.237, 304.501, 348.219", \
                            "330.823, 341.466, 357.632, 383.063, 426.835");
                }
                fall_transition ("delay_5x5") {
                    values ("32.7074, 38.7027, 50.8189, 76.4484, 131.388", \
                            "32.7122, 38.706, 50.8279, 76.4588, 131.411", \
                            "32.7358, 38.7289, 50.8488, 76.4761, 131.391", \
                            "33.1226, 39.0962, 51.1686, 76.7107, 131.522", \
                            "35.2335, 40.9096, 52.5356, 77.5638, 131.939");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    values ("0.000205015, 0.000208149, 0.000211519, 0.000215295, 0.000218631", \
                            "0.000196511, 0.000199684, 0.000203334, 0.00020667, 0.000209957", \
                            "0.000184644, 0.00018763, 0.00019091, 0.000194366, 0.000197533", \
                            "0.000170446, 0.000173157, 0.000176462, 0.000180078, 0.000185419", \
                            "0.000157256, 0.000159605, 0.000162501, 0.000165381, 0.000167853");
                }
                fall_power ("energy_5x5") {
                    values ("0.00113474, 0.0011435, 0.00115356, 0.00116336, 0.00117179", \
                            "0.00113042, 0.00113841, 0.00114795, 0.00115795, 0.00116703", \
                            "0.00112565, 0.00113248, 0.00114075, 0.00114964, 0.00115737", \
                            "0.00112142, 0.00112656, 0.00113351, 0.00114117, 0.00114806", \
                            "0.00111813, 0.00112165, 0.00112697, 0.00113346, 0.00113959");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("118.314, 130.049, 149.725, 186.842, 260.466", \
                            "131.303, 143.033, 162.701, 199.802, 273.457", \
                            "157.53, 169.345, 189.028, 226.12, 299.747", \
                            "208.678, 220.878, 240.752, 277.858, 351.424", \
                            "298.809, 313.404, 334.665, 372.051, 445.581");
                }
                rise_transition ("delay_5x5") {
                    values ("39.5899, 50.0504, 72.0619, 122.21, 228.05", \
                            "39.635, 50.0967, 72.1009, 122.216, 228.048", \
                            "40.0282, 50.4129, 72.2719, 122.264, 228.047", \
                            "41.67, 51.778, 73.1283, 122.533, 228.099", \
                            "50.4253, 59.4637, 78.3067, 124.32, 228.46");
                }
                cell_fall ("delay_5x5") {
                    values ("158.274, 168.58, 184.067, 208.54, 251.361", \
                            "166.977, 177.206, 192.644, 217.081, 259.891", \
                            "184.962, 195.094, 210.445, 234.827, 277.592", \
                            "221.52, 231.586, 246.903, 271.269, 314.068", \
                            "291.271, 301.763, 317.487, 342.228, 385.134");
                }
                fall_transition ("delay_5x5") {
                    values ("34.6756, 40.4874, 52.0712, 77.1252, 131.651", \
                            "34.7955, 40.5464, 52.1052, 77.1435, 131.664", \
                            "35.0437, 40.6835, 52.1715, 77.1662, 131.66", \
                            "35.7871, 41.2223, 52.5352, 77.3991, 131.801", \
                            "39.4388, 44.082, 54.5913, 78.7142, 132.493");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("energy_5x5") {
                    values ("0.000367603, 0.000370419, 0.000373699, 0.000376845, 0.000378921", \
                            "0.000362939, 0.000365589, 0.000368779, 0.000371925, 0.000375022", \
                            "0.000355795, 0.0003583, 0.000361285, 0.000364381, 0.000366428", \
                            "0.000348097, 0.000350392, 0.000353182, 0.000355938, 0.000358054", \
                            "0.00034217, 0.000344175, 0.000346741, 0.000349586, 0.000352108");
                }
                fall_power ("energy_5x5") {
                    values ("0.000894582, 0.000900021, 0.000906429, 0.00091246, 0.000916706", \
                            "0.000891833, 0.000896862, 0.000902885, 0.00090892, 0.000913036", \
                            "0.000888019, 0.000892543, 0.000897886, 0.000903691, 0.000908848", \
                            "0.000883942, 0.000887715, 0.000892523, 0.000897544, 0.000901715", \
                            "0.000881351, 0.00088433, 0.000888453, 0.000893074, 0.000896945");
                }
            }
        }
    }
}
