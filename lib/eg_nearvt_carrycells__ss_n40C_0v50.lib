/* eg_nearvt_carrycells__ss_n40C_0v50.lib, written by char/liberty.tcl (make liberty)
   from the tables of char/run.tcl on extracted netlists */
library ("eg_nearvt_carrycells__ss_n40C_0v50") {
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
    default_max_transition : 24000;
    nom_process : 1;
    nom_temperature : -40;
    nom_voltage : 0.50;
    operating_conditions ("ss_n40C_0v50") {
        process : 1;
        temperature : -40;
        voltage : 0.50;
    }
    default_operating_conditions : "ss_n40C_0v50";
    voltage_map ("VPWR", 0.50);
    voltage_map ("VPB", 0.50);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_5x5") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1500, 3000, 6000, 12000, 24000");
        index_2 ("0.0012, 0.0024, 0.0048, 0.0096, 0.0192");
    }
    power_lut_template ("energy_5x5") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1500, 3000, 6000, 12000, 24000");
        index_2 ("0.0012, 0.0024, 0.0048, 0.0096, 0.0192");
    }

    cell ("eg_inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.000151463;
        leakage_power () {
            when : "!A";
            value : 2.3202e-05;
        }
        leakage_power () {
            when : "A";
            value : 0.000279724;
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
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00121447;
            rise_capacitance : 0.00121253;
            fall_capacitance : 0.0012164;
            max_transition : 24000;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0192;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("3086.76, 4103.91, 6124.05, 10153.2, 18116", \
                            "4059.84, 5080.94, 7109.9, 11146.2, 19202.4", \
                            "6009.59, 7034.47, 9067.85, 13120.1, 21189.2", \
                            "9917.83, 10942.2, 12983.7, 17040.2, 25138.3", \
                            "16839.3, 18551.1, 20808, 24881.4, 32985.1");
                }
                rise_transition ("delay_5x5") {
                    values ("2705.38, 4187.81, 7152.74, 13082.8, 24941.6", \
                            "2705.36, 4187.81, 7152.44, 13082.4, 24942.2", \
                            "2730.15, 4187.73, 7152.51, 13082.6, 24942", \
                            "3382.99, 4471.61, 7165.07, 13082.7, 24943", \
                            "6005.26, 6441.74, 8178.4, 13195.9, 24942.4");
                }
                cell_fall ("delay_5x5") {
                    values ("2495.94, 3172.22, 4509.78, 7182.74, 12366.8", \
                            "3588.77, 4270.32, 5618.66, 8297.3, 13630.3", \
                            "5773.75, 6460.34, 7825.84, 10523.2, 15860.7", \
                            "10154.2, 10839, 12206, 14937.6, 20317.2", \
                            "18568.1, 19568.8, 20971.6, 23697.6, 29152.9");
                }
                fall_transition ("delay_5x5") {
                    values ("1850.93, 2864.86, 4892.71, 8947.75, 17058.4", \
                            "1850.92, 2864.92, 4892.87, 8948.05, 17057.9", \
                            "1852.83, 2864.83, 4892.17, 8948.25, 17058.9", \
                            "2148.8, 2959.43, 4893.02, 8947.38, 17058.5", \
                            "3632.37, 3970.71, 5310.75, 8956.88, 17058.9");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    values ("0.000297294, 0.000296993, 0.000293841, 0.000288357, 0.000279233", \
                            "0.000296024, 0.000296823, 0.000296106, 0.000289512, 0.000277433", \
                            "0.000294274, 0.000295313, 0.000295836, 0.000293156, 0.000280683", \
                            "0.000292088, 0.000293542, 0.0002946, 0.000293921, 0.000288733", \
                            "0.000289963, 0.000291437, 0.000292915, 0.000293751, 0.000291032");
                }
                fall_power ("energy_5x5") {
                    values ("-5.66659e-06, -4.55293e-06, -3.83607e-06, -3.33235e-06, -3.14674e-06", \
                            "-7.92149e-06, -6.36459e-06, -4.88799e-06, -3.90754e-06, -2.98126e-06", \
                            "-1.06321e-05, -8.69424e-06, -6.63918e-06, -4.67003e-06, -3.20076e-06", \
                            "-1.34749e-05, -1.15553e-05, -9.23543e-06, -6.86821e-06, -4.79294e-06", \
                            "-1.6114e-05, -1.43288e-05, -1.20991e-05, -9.546e-06, -7.02612e-06");
                }
            }
        }
    }

    cell ("eg_nand3_1") {
        area : 6.256;
        cell_leakage_power : 0.000133642;
        leakage_power () {
            when : "!A & !B & !C";
            value : 1.82146e-05;
        }
        leakage_power () {
            when : "!A & !B & C";
            value : 2.47198e-05;
        }
        leakage_power () {
            when : "!A & B & !C";
            value : 2.47198e-05;
        }
        leakage_power () {
            when : "!A & B & C";
            value : 4.97649e-05;
        }
        leakage_power () {
            when : "A & !B & !C";
            value : 2.33103e-05;
        }
        leakage_power () {
            when : "A & !B & C";
            value : 4.41271e-05;
        }
        leakage_power () {
            when : "A & B & !C";
            value : 4.41271e-05;
        }
        leakage_power () {
            when : "A & B & C";
            value : 0.00084015;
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
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00126052;
            rise_capacitance : 0.00125975;
            fall_capacitance : 0.0012613;
            max_transition : 24000;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00122474;
            rise_capacitance : 0.00124326;
            fall_capacitance : 0.00120621;
            max_transition : 24000;
        }
        pin ("C") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00117709;
            rise_capacitance : 0.00119814;
            fall_capacitance : 0.00115605;
            max_transition : 24000;
        }
        pin ("Y") {
            direction : output;
            function : "!(A & B & C)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0192;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("3885.6, 4901.04, 6923.12, 10954.8, 18919.8", \
                            "4857.77, 5878.19, 7907.51, 11947.1, 20006", \
                            "6803.3, 7828.83, 9863.68, 13918.1, 21991.1", \
                            "10706.5, 11730.5, 13775.2, 17835, 25936.2", \
                            "18203.7, 19525.1, 21592.5, 25671.1, 33779.7");
                }
                rise_transition ("delay_5x5") {
                    values ("3848.74, 5330.86, 8295.27, 14225.5, 26085.2", \
                            "3848.7, 5330.84, 8295.66, 14225.1, 26084.9", \
                            "3848.58, 5330.76, 8295.59, 14224.7, 26085.8", \
                            "4195.85, 5449.95, 8295.64, 14224.5, 26084.4", \
                            "6318.12, 6998.53, 9030.35, 14278.1, 26084");
                }
                cell_fall ("delay_5x5") {
                    values ("6666.86, 8651.88, 12603.2, 20480, 36184.3", \
                            "7575.98, 9568.98, 13534.1, 21431.5, 37175.6", \
                            "9415.29, 11411.5, 15387.9, 23307.2, 39093.3", \
                            "13135.6, 15127.9, 19103.2, 27035.6, 42856.2", \
                            "20672.7, 22635.8, 26585.6, 34504.5, 50337.6");
                }
                fall_transition ("delay_5x5") {
                    values ("6574.84, 9094.8, 14134.1, 24212, 44367.6", \
                            "6574.87, 9094.83, 14134.1, 24212.1, 44367.4", \
                            "6574.97, 9094.88, 14134.2, 24212, 44367.7", \
                            "6568.7, 9094.99, 14134.3, 24212.2, 44367.2", \
                            "7062.01, 9277.38, 14132, 24212.2, 44367.6");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    values ("0.000364263, 0.000363955, 0.000361421, 0.000356512, 0.000347814", \
                            "0.000363008, 0.00036372, 0.000363286, 0.000357497, 0.000346014", \
                            "0.000360662, 0.00036182, 0.000362576, 0.000360467, 0.000349064", \
                            "0.000357502, 0.000359125, 0.000360655, 0.000360526, 0.000356063", \
                            "0.000354526, 0.000356009, 0.000357864, 0.000359475, 0.000357512");
                }
                fall_power ("energy_5x5") {
                    values ("0.000165876, 0.000166466, 0.000166938, 0.000167237, 0.000167768", \
                            "0.000163875, 0.000164954, 0.000165985, 0.000166841, 0.000167241", \
                            "0.000161201, 0.000162671, 0.000164439, 0.000166042, 0.000167501", \
                            "0.000158125, 0.000159688, 0.000161699, 0.000163923, 0.00016585", \
                            "0.000155211, 0.000156658, 0.000158651, 0.000161067, 0.000163615");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("4130.69, 5159.37, 7199.41, 11253.5, 19244.6", \
                            "5103.96, 6136.78, 8183.99, 12246.2, 20329.7", \
                            "7051.39, 8089.53, 10141.8, 14218.5, 22316.7", \
                            "10956.5, 11992.8, 14055.8, 18137.8, 26265.1", \
                            "18593.9, 19818.7, 21875.1, 25976.7, 34109.5");
                }
                rise_transition ("delay_5x5") {
                    values ("4022.93, 5512.38, 8487.72, 14432.4, 26311.9", \
                            "4022.92, 5512.34, 8487.91, 14432.4, 26312.5", \
                            "4022.38, 5512.34, 8487.83, 14432.5, 26311.8", \
                            "4230.66, 5566.6, 8487.75, 14432.3, 26311.6", \
                            "6020.04, 6857.49, 9058, 14459, 26311.6");
                }
                cell_fall ("delay_5x5") {
                    values ("7749.6, 9729.09, 13673, 21537.9, 37207.9", \
                            "8745.11, 10729.5, 14681.4, 22563, 38306.6", \
                            "10755.4, 12742.4, 16705.2, 24613.9, 40402", \
                            "14824.9, 16811, 20778.8, 28695.3, 44500.3", \
                            "22946.7, 24932.9, 28899.9, 36824.3, 52646");
                }
                fall_transition ("delay_5x5") {
                    values ("6574.84, 9094.75, 14134.1, 24212, 44367.4", \
                            "6574.89, 9094.83, 14134.1, 24212, 44367.6", \
                            "6574.96, 9094.85, 14134.2, 24212.2, 44367.7", \
                            "6575.11, 9094.97, 14134.1, 24212.2, 44367.6", \
                            "6591.39, 9095.17, 14134.4, 24212, 44367.6");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    values ("0.000430583, 0.000435801, 0.000438472, 0.000438514, 0.000434718", \
                            "0.000429708, 0.000435681, 0.000440332, 0.000439594, 0.000432918", \
                            "0.000428028, 0.000434321, 0.000440012, 0.000442804, 0.000436268", \
                            "0.000425647, 0.000432325, 0.000438746, 0.000443368, 0.000443617", \
                            "0.000423486, 0.000429884, 0.00043663, 0.000443027, 0.000445766");
                }
                fall_power ("energy_5x5") {
                    values ("0.000168928, 0.000169208, 0.000169546, 0.00016975, 0.000170407", \
                            "0.000168124, 0.000168593, 0.00016903, 0.00016974, 0.000170217", \
                            "0.000167119, 0.000167785, 0.000168804, 0.000169778, 0.000170581", \
                            "0.000165881, 0.000166504, 0.000167263, 0.000168009, 0.000168875", \
                            "0.00016476, 0.00016532, 0.00016609, 0.000167017, 0.000167996");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("4271.6, 5315.36, 7374.79, 11453.2, 19471.1", \
                            "5245.84, 6292.44, 8359.57, 12445.9, 20556.7", \
                            "7195.13, 8246.62, 10318, 14418.9, 22545.4", \
                            "11107.7, 12153.9, 14234.3, 18340.3, 26495.1", \
                            "18831.9, 20002.2, 22061.6, 26181.5, 34342.4");
                }
                rise_transition ("delay_5x5") {
                    values ("4156.37, 5650.66, 8632.79, 14585.8, 26475.6", \
                            "4156.13, 5650.63, 8632.58, 14586, 26476.8", \
                            "4150.76, 5648.99, 8632.74, 14585.9, 26476.3", \
                            "4279.79, 5662.79, 8627.13, 14585.9, 26476.8", \
                            "5854.35, 6779.07, 9084.69, 14590, 26476.8");
                }
                cell_fall ("delay_5x5") {
                    values ("8130.38, 10105.9, 14041.9, 21919, 37596", \
                            "9221.59, 11205, 15157.2, 23045.2, 38804.4", \
                            "11403.1, 13390.9, 17349.9, 25245.1, 40994.6", \
                            "15692.8, 17681.4, 21646.7, 29565.8, 45374.1", \
                            "24067.8, 26052.6, 30018.5, 37943.8, 53768.6");
                }
                fall_transition ("delay_5x5") {
                    values ("6574.84, 9094.77, 14134.1, 24212, 44367.6", \
                            "6574.88, 9094.83, 14134.2, 24212.1, 44367.7", \
                            "6574.97, 9094.88, 14134.1, 24212.1, 44367.6", \
                            "6575.13, 9094.95, 14134.2, 24212, 44367.7", \
                            "6575.46, 9095.21, 14134.4, 24212.2, 44367.6");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("energy_5x5") {
                    values ("0.000480878, 0.000492116, 0.000500557, 0.000506114, 0.000507568", \
                            "0.000480283, 0.000492151, 0.000502512, 0.000507219, 0.000505768", \
                            "0.000479248, 0.000491276, 0.000502462, 0.000510684, 0.000509468", \
                            "0.000477837, 0.00049002, 0.000501831, 0.000511703, 0.000517217", \
                            "0.000476881, 0.000488524, 0.000500505, 0.000512072, 0.000519816");
                }
                fall_power ("energy_5x5") {
                    values ("0.000167118, 0.000167455, 0.000167857, 0.000168092, 0.000168412", \
                            "0.000166395, 0.000166849, 0.000167318, 0.000167594, 0.000168739", \
                            "0.000165508, 0.000166085, 0.000166848, 0.000167578, 0.000169014", \
                            "0.000164493, 0.000165095, 0.000166095, 0.000167123, 0.000167957", \
                            "0.000163535, 0.00016401, 0.000164635, 0.000165547, 0.000166241");
                }
            }
        }
    }
}
