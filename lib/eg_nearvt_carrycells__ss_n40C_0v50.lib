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
        index_2 ("0.001025, 0.00205, 0.0041, 0.0082, 0.0164");
    }
    power_lut_template ("energy_5x5") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1500, 3000, 6000, 12000, 24000");
        index_2 ("0.001025, 0.00205, 0.0041, 0.0082, 0.0164");
    }
    lu_table_template ("waveform_5x21") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1500, 3000, 6000, 12000, 24000");
        index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.925, 0.95, 0.97, 0.98, 0.99, 0.995, 1");
    }
    normalized_driver_waveform ("waveform_5x21") {
        driver_waveform_name : "eg_edge_rise";
        index_1 ("1500, 3000, 6000, 12000, 24000");
        index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.925, 0.95, 0.97, 0.98, 0.99, 0.995, 1");
        values ("0, 61.65, 118.2, 249.45, 414.15, 679.8, 921.6, 1145.7, 1373.25, 1616.4, 1881.6, 2179.8, 2353.95, 2575.35, 2736.15, 3012.45, 3368.7, 3481.35, 3654.45, 3890.1, 5017.5", \
                "0, 123.3, 236.4, 498.9, 828.3, 1359.6, 1843.2, 2291.4, 2746.5, 3232.8, 3763.2, 4359.6, 4707.9, 5150.7, 5472.3, 6024.9, 6737.4, 6962.7, 7308.9, 7780.2, 10035", \
                "0, 246.6, 472.8, 997.8, 1656.6, 2719.2, 3686.4, 4582.8, 5493, 6465.6, 7526.4, 8719.2, 9415.8, 10301.4, 10944.6, 12049.8, 13474.8, 13925.4, 14617.8, 15560.4, 20070", \
                "0, 493.2, 945.6, 1995.6, 3313.2, 5438.4, 7372.8, 9165.6, 10986, 12931.2, 15052.8, 17438.4, 18831.6, 20602.8, 21889.2, 24099.6, 26949.6, 27850.8, 29235.6, 31120.8, 40140", \
                "0, 986.4, 1891.2, 3991.2, 6626.4, 10876.8, 14745.6, 18331.2, 21972, 25862.4, 30105.6, 34876.8, 37663.2, 41205.6, 43778.4, 48199.2, 53899.2, 55701.6, 58471.2, 62241.6, 80280");
    }
    normalized_driver_waveform ("waveform_5x21") {
        driver_waveform_name : "eg_edge_fall";
        index_1 ("1500, 3000, 6000, 12000, 24000");
        index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.925, 0.95, 0.97, 0.98, 0.99, 0.995, 1");
        values ("0, 82.95, 157.5, 328.2, 540.9, 877.05, 1163.55, 1400.55, 1619.4, 1844.4, 2089.95, 2377.05, 2552.25, 2774.4, 2923.95, 3141.9, 3476.85, 3642.9, 3813, 3999.3, 5826.6", \
                "0, 165.9, 315, 656.4, 1081.8, 1754.1, 2327.1, 2801.1, 3238.8, 3688.8, 4179.9, 4754.1, 5104.5, 5548.8, 5847.9, 6283.8, 6953.7, 7285.8, 7626, 7998.6, 11653.2", \
                "0, 331.8, 630, 1312.8, 2163.6, 3508.2, 4654.2, 5602.2, 6477.6, 7377.6, 8359.8, 9508.2, 10209, 11097.6, 11695.8, 12567.6, 13907.4, 14571.6, 15252, 15997.2, 23306.4", \
                "0, 663.6, 1260, 2625.6, 4327.2, 7016.4, 9308.4, 11204.4, 12955.2, 14755.2, 16719.6, 19016.4, 20418, 22195.2, 23391.6, 25135.2, 27814.8, 29143.2, 30504, 31994.4, 46612.8", \
                "0, 1327.2, 2520, 5251.2, 8654.4, 14032.8, 18616.8, 22408.8, 25910.4, 29510.4, 33439.2, 38032.8, 40836, 44390.4, 46783.2, 50270.4, 55629.6, 58286.4, 61008, 63988.8, 93225.6");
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
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00103044;
            rise_capacitance : 0.00101636;
            fall_capacitance : 0.00104452;
            max_transition : 24000;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0164;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("3327.87, 4211.62, 5953.14, 9431.16, 16382", \
                            "4625.14, 5537.19, 7321.61, 10806.6, 17757.8", \
                            "6899.65, 8039.33, 9945.18, 13529.5, 20511.3", \
                            "10737.7, 12232.3, 14724.6, 18753.2, 25938.7", \
                            "17116.1, 19340.4, 22733, 28005.4, 36349");
                }
                rise_transition ("delay_5x5") {
                    values ("2545.19, 3790.92, 6301.94, 11353.2, 21482.9", \
                            "2805.19, 3974.22, 6389.02, 11396.3, 21483.8", \
                            "3548, 4623.54, 6895.61, 11620.3, 21588.5", \
                            "4951.83, 6181.03, 8371.03, 12774.9, 22118.2", \
                            "7725.96, 9041.99, 11472.3, 15928, 24555.6");
                }
                cell_fall ("delay_5x5") {
                    values ("3059.35, 3656.53, 4819.47, 7139.14, 11773.7", \
                            "4711.06, 5353.97, 6576.2, 8906.83, 13542.6", \
                            "7627.81, 8542.96, 9927.79, 12400.7, 17080.7", \
                            "12598.4, 13912.8, 16041.7, 19050.1, 24041.7", \
                            "21427.6, 23324.6, 26323.1, 30899.7, 37274");
                }
                fall_transition ("delay_5x5") {
                    values ("1781.84, 2617.05, 4319.51, 7765.04, 14693", \
                            "2113.66, 2855.51, 4444.65, 7823.61, 14695.6", \
                            "2988.91, 3674.17, 5094.75, 8135.32, 14836.2", \
                            "4364.82, 5413.97, 6869.97, 9617.58, 15550", \
                            "6587.31, 7852.07, 10102.1, 13302.3, 18688.1");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    values ("0.000296669, 0.000297398, 0.000298021, 0.000298028, 0.000298465", \
                            "0.000295069, 0.000296088, 0.000296921, 0.000297567, 0.000297745", \
                            "0.000293138, 0.000294362, 0.000295651, 0.000296372, 0.00029656", \
                            "0.000291258, 0.000292512, 0.000293775, 0.000294972, 0.000295389", \
                            "0.000289327, 0.000290546, 0.000292099, 0.00029313, 0.000294008");
                }
                fall_power ("energy_5x5") {
                    values ("-6.00042e-06, -4.80775e-06, -3.79792e-06, -2.98236e-06, -2.46077e-06", \
                            "-8.31255e-06, -6.71831e-06, -5.06948e-06, -3.83069e-06, -2.91815e-06", \
                            "-1.10194e-05, -9.28002e-06, -7.34504e-06, -5.29467e-06, -3.91194e-06", \
                            "-1.3695e-05, -1.19876e-05, -9.88646e-06, -7.54119e-06, -5.44606e-06", \
                            "-1.622e-05, -1.46087e-05, -1.25775e-05, -1.02206e-05, -7.70675e-06");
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
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00106072;
            rise_capacitance : 0.00104366;
            fall_capacitance : 0.00107777;
            max_transition : 24000;
        }
        pin ("B") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00107213;
            rise_capacitance : 0.00104654;
            fall_capacitance : 0.00109772;
            max_transition : 24000;
        }
        pin ("C") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00104274;
            rise_capacitance : 0.00101702;
            fall_capacitance : 0.00106846;
            max_transition : 24000;
        }
        pin ("Y") {
            direction : output;
            function : "!(A & B & C)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0164;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("4136.52, 5009.17, 6751.33, 10230.3, 17181.6", \
                            "5455.5, 6357.44, 8124.87, 11604.7, 18557.2", \
                            "7936.91, 8941.04, 10769.9, 14339.4, 21310.5", \
                            "12092.2, 13406.5, 15728.9, 19581.3, 26751.7", \
                            "19127.4, 20971.8, 24031.4, 29070.8, 37192.2");
                }
                rise_transition ("delay_5x5") {
                    values ("3668.18, 4922.17, 7437.71, 12495.9, 22626", \
                            "3855.4, 5044.08, 7511.31, 12529.7, 22626.8", \
                            "4512.44, 5627.93, 7939.29, 12720.3, 22720.9", \
                            "6062.52, 7208.4, 9316, 13803.7, 23199.8", \
                            "8926.48, 10149.3, 12532.6, 16851, 25574.6");
                }
                cell_fall ("delay_5x5") {
                    values ("6691.4, 8391.06, 11781.4, 18550.8, 32077.6", \
                            "7920.9, 9621.08, 13012.7, 19783.4, 33312.7", \
                            "10397.8, 12113, 15507, 22269.8, 35793.7", \
                            "15115.7, 17019.1, 20497.2, 27299.5, 40793.7", \
                            "23488.2, 25778.1, 29931, 37263.5, 50881.9");
                }
                fall_transition ("delay_5x5") {
                    values ("6207.33, 8360.1, 12664.5, 21272.8, 38489", \
                            "6228.89, 8370.76, 12664.6, 21272.8, 38488.9", \
                            "6492.88, 8519.7, 12723.7, 21285.1, 38488.9", \
                            "7517.42, 9409.01, 13342.9, 21494.7, 38536.8", \
                            "9565.46, 11649.6, 15487.3, 23101.6, 39148.7");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    values ("0.000363677, 0.00036439, 0.000365231, 0.000365718, 0.000365913", \
                            "0.000361782, 0.000362785, 0.000363911, 0.000364763, 0.000365113", \
                            "0.000359091, 0.000360424, 0.000361705, 0.000363048, 0.000363717", \
                            "0.000356285, 0.000357533, 0.000359224, 0.000361066, 0.000361846", \
                            "0.000353713, 0.000354926, 0.000356567, 0.000358364, 0.000359844");
                }
                fall_power ("energy_5x5") {
                    values ("0.000165613, 0.000166281, 0.000166987, 0.000167657, 0.000168131", \
                            "0.000163551, 0.000164619, 0.000165698, 0.000166833, 0.000167674", \
                            "0.000160837, 0.000162131, 0.000163758, 0.00016539, 0.000166659", \
                            "0.000157999, 0.000159309, 0.000161058, 0.000163125, 0.000165129", \
                            "0.000155237, 0.000156468, 0.000158201, 0.000160401, 0.000162783");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("4379.68, 5263.6, 7023.29, 10524.8, 17503.3", \
                            "5710.58, 6620.32, 8397.53, 11899.6, 18878.8", \
                            "8245.35, 9223.64, 11056.5, 14639.1, 21631.8", \
                            "12513.4, 13802.3, 16080.2, 19895.2, 27081.5", \
                            "19777.9, 21534.2, 24507.5, 29489.4, 37541");
                }
                rise_transition ("delay_5x5") {
                    values ("3833.85, 5095.77, 7624.04, 12699.2, 22847.3", \
                            "3978.15, 5193.45, 7692.38, 12727.9, 22848.2", \
                            "4568.29, 5719.18, 8064.8, 12903.3, 22935.2", \
                            "6041.53, 7206.37, 9365.07, 13922, 23386.5", \
                            "8713.43, 10012.2, 12487.1, 16869.5, 25696.7");
                }
                cell_fall ("delay_5x5") {
                    values ("7905.63, 9598.55, 12981.8, 19745.5, 33268.1", \
                            "9369.03, 11064.8, 14450.2, 21215.1, 34738.5", \
                            "12266.3, 13983.9, 17375.3, 24142.7, 37667.2", \
                            "17823.4, 19640.3, 23138, 29987, 43520.3", \
                            "27551.7, 29896.2, 34109.2, 41365.9, 55171.5");
                }
                fall_transition ("delay_5x5") {
                    values ("6207.7, 8360.08, 12664.5, 21272.8, 38488.8", \
                            "6216.75, 8361.62, 12664.5, 21272.9, 38488.6", \
                            "6334.49, 8446.5, 12708.9, 21275.7, 38488.7", \
                            "7097.22, 9072.98, 13080.7, 21443.7, 38522.3", \
                            "8977.27, 11117.8, 14974.5, 22747.7, 38987.7");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    values ("0.000432617, 0.000437026, 0.000442202, 0.000447295, 0.000452527", \
                            "0.000431557, 0.000436015, 0.000441117, 0.000446585, 0.000451642", \
                            "0.000430201, 0.000434655, 0.000439736, 0.000445175, 0.000450601", \
                            "0.000429185, 0.000433144, 0.00043831, 0.000444084, 0.000449205", \
                            "0.000429113, 0.000432467, 0.000437098, 0.000442516, 0.000448163");
                }
                fall_power ("energy_5x5") {
                    values ("0.000168867, 0.000169204, 0.000169625, 0.000170052, 0.000169946", \
                            "0.000168043, 0.00016845, 0.000168775, 0.000169247, 0.000169595", \
                            "0.000166945, 0.00016746, 0.000168093, 0.000168771, 0.0001692", \
                            "0.000165851, 0.000166348, 0.000166994, 0.000167847, 0.000168672", \
                            "0.000164787, 0.000165244, 0.000165882, 0.000166721, 0.000167621");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("4518.76, 5415.17, 7193.28, 10718.9, 17727.1", \
                            "5859.37, 6778.31, 8569.38, 12094, 19101.3", \
                            "8427.58, 9397.42, 11239.8, 14839.3, 21855", \
                            "12777.5, 14054.3, 16308.8, 20108.8, 27313.3", \
                            "20194.6, 21905.7, 24829.7, 29778.9, 37789");
                }
                rise_transition ("delay_5x5") {
                    values ("3959.92, 5228.11, 7765.1, 12850.8, 23009.6", \
                            "4078.88, 5310.25, 7827.31, 12875, 23010.2", \
                            "4628.07, 5794.82, 8161.3, 13037.8, 23091.9", \
                            "6049.07, 7219.27, 9406.96, 14004.9, 23516.4", \
                            "8590.44, 9926.94, 12456.6, 16877, 25774.5");
                }
                cell_fall ("delay_5x5") {
                    values ("8486.36, 10183.1, 13563.5, 20321.5, 33841.1", \
                            "10111.1, 11808, 15193.8, 21955.8, 35480.1", \
                            "13203.8, 14911.1, 18301.6, 25064.1, 38587.4", \
                            "18999.9, 20771.7, 24249.9, 31071.9, 44599.7", \
                            "29281.2, 31505.6, 35503.2, 42634.5, 56404.1");
                }
                fall_transition ("delay_5x5") {
                    values ("6207.69, 8360.08, 12664.5, 21272.7, 38488.7", \
                            "6208.91, 8360.17, 12664.5, 21272.9, 38488.8", \
                            "6283.46, 8415.26, 12688.6, 21272.8, 38489.2", \
                            "6760.46, 8797.11, 12934.9, 21403.6, 38508.2", \
                            "8390.76, 10506.8, 14463.8, 22398.8, 38902.7");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("energy_5x5") {
                    values ("0.000485587, 0.000494156, 0.000504122, 0.00051444, 0.000525087", \
                            "0.000485447, 0.00049377, 0.000503397, 0.000513805, 0.000524132", \
                            "0.000485496, 0.00049349, 0.000502821, 0.00051291, 0.000523301", \
                            "0.00048659, 0.000493574, 0.000502525, 0.000512629, 0.000522535", \
                            "0.000489443, 0.000495107, 0.000502953, 0.000512291, 0.000522323");
                }
                fall_power ("energy_5x5") {
                    values ("0.000167014, 0.0001672, 0.000167243, 0.000167212, 0.000167679", \
                            "0.000166342, 0.000166758, 0.000167175, 0.000167606, 0.000167889", \
                            "0.000165362, 0.000165787, 0.000166298, 0.000166751, 0.000167251", \
                            "0.000164457, 0.000164882, 0.000165399, 0.000166004, 0.000166784", \
                            "0.000163557, 0.000163926, 0.000164441, 0.000165096, 0.000165899");
                }
            }
        }
    }

    cell ("eg_a21oi_1") {
        area : 7.5072;
        cell_leakage_power : 0.000325261;
        leakage_power () {
            when : "!A1 & !A2 & !B1";
            value : 9.541e-05;
        }
        leakage_power () {
            when : "!A1 & !A2 & B1";
            value : 0.00056899;
        }
        leakage_power () {
            when : "!A1 & A2 & !B1";
            value : 0.000113624;
        }
        leakage_power () {
            when : "!A1 & A2 & B1";
            value : 0.00057159;
        }
        leakage_power () {
            when : "A1 & !A2 & !B1";
            value : 0.000115359;
        }
        leakage_power () {
            when : "A1 & !A2 & B1";
            value : 0.000567255;
        }
        leakage_power () {
            when : "A1 & A2 & !B1";
            value : 0.00042761;
        }
        leakage_power () {
            when : "A1 & A2 & B1";
            value : 0.000142248;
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
            capacitance : 0.0010493;
            rise_capacitance : 0.0010232;
            fall_capacitance : 0.00107541;
            max_transition : 24000;
        }
        pin ("A2") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00108519;
            rise_capacitance : 0.00106778;
            fall_capacitance : 0.0011026;
            max_transition : 24000;
        }
        pin ("B1") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00207221;
            rise_capacitance : 0.00203891;
            fall_capacitance : 0.00210551;
            max_transition : 24000;
        }
        pin ("Y") {
            direction : output;
            function : "!((A1 & A2) | B1)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0164;
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("8986.16, 10665.1, 13910.6, 20258.1, 32791.3", \
                            "10358.8, 12035.8, 15282.8, 21633.6, 34173.8", \
                            "13030.8, 14732.5, 17996.5, 24351.5, 36891.2", \
                            "18118.5, 19869.2, 23215.5, 29697.3, 42275.3", \
                            "26913.5, 29115.9, 33069, 39901, 52810.5");
                }
                rise_transition ("delay_5x5") {
                    values ("6411.84, 8358.88, 12247.3, 20011.8, 35520.4", \
                            "6427.47, 8364.44, 12247.6, 20011.8, 35520.4", \
                            "6555.52, 8474.32, 12320.8, 20031.8, 35520.7", \
                            "7180.98, 8983.66, 12684.4, 20271.8, 35630.2", \
                            "9078.86, 10977.1, 14475.9, 21556.6, 36266.2");
                }
                cell_fall ("delay_5x5") {
                    values ("6515.56, 7590.26, 9704.38, 13873, 22117", \
                            "8188.58, 9262.6, 11377.4, 15544.2, 23788.6", \
                            "11420.7, 12525.6, 14666.3, 18835.2, 27082.1", \
                            "17546.9, 18748.9, 20994.9, 25316.1, 33618", \
                            "28046.7, 29741.8, 32765.4, 37677.8, 46389.7");
                }
                fall_transition ("delay_5x5") {
                    values ("4796.1, 6161.98, 8877.87, 14281.6, 25045.6", \
                            "4817.09, 6171.22, 8876.56, 14282, 25045.1", \
                            "4978.82, 6308.63, 8977.25, 14320.3, 25045.4", \
                            "5881.04, 7094.35, 9556.39, 14654.6, 25211.3", \
                            "7967.72, 9433.36, 11911.2, 16591.6, 26236.1");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_5x5") {
                    values ("0.000656262, 0.000662663, 0.000670239, 0.000677882, 0.000686247", \
                            "0.000656172, 0.000662492, 0.000670034, 0.000678716, 0.000688921", \
                            "0.000656545, 0.000662331, 0.000669252, 0.00067687, 0.000685105", \
                            "0.000658063, 0.000662833, 0.00066923, 0.000676812, 0.000684932", \
                            "0.000661218, 0.000664688, 0.000669849, 0.000676492, 0.000683882");
                }
                fall_power ("energy_5x5") {
                    values ("0.000234641, 0.000245582, 0.000257828, 0.000270824, 0.000283849", \
                            "0.000235062, 0.00024556, 0.000257876, 0.000270563, 0.000283654", \
                            "0.000236139, 0.000246047, 0.000257783, 0.00027049, 0.00028342", \
                            "0.000238704, 0.000247332, 0.000258155, 0.000270412, 0.000283332", \
                            "0.00024359, 0.000250294, 0.000259478, 0.000270704, 0.000283126");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("8476.19, 10132.9, 13348, 19655.4, 32142", \
                            "9842.37, 11499.1, 14715.9, 21027.4, 33522.7", \
                            "12494.2, 14179.4, 17422.7, 23740.7, 36237.7", \
                            "17527.8, 19288.9, 22615.3, 29071, 41615.7", \
                            "26115.5, 28348.7, 32362.2, 39246.9, 52128.6");
                }
                rise_transition ("delay_5x5") {
                    values ("6132.29, 8065.19, 11933.7, 19671, 35144.2", \
                            "6155.46, 8075.41, 11934.4, 19670.8, 35144.3", \
                            "6297.95, 8196.43, 12018.5, 19697.2, 35144.5", \
                            "7024.14, 8788.61, 12430.1, 19947.9, 35264.5", \
                            "8964.71, 10862.4, 14332.6, 21334.2, 35935.4");
                }
                cell_fall ("delay_5x5") {
                    values ("5822.92, 6896.94, 9012.35, 13181.4, 21426.3", \
                            "7227.23, 8296.96, 10408.1, 14573.9, 22817.9", \
                            "10014.2, 11097.8, 13227.2, 17382, 25613.2", \
                            "15209.9, 16503, 18769.9, 23000.5, 31251.2", \
                            "24269.9, 25888.7, 28799.5, 33881.5, 42442.4");
                }
                fall_transition ("delay_5x5") {
                    values ("4794.92, 6161.44, 8878.01, 14281.6, 25045.6", \
                            "4826.7, 6183.24, 8884.49, 14281.8, 25045.7", \
                            "5146.5, 6410.35, 9001.55, 14335.3, 25046.8", \
                            "6333.54, 7510.49, 9909.98, 14832.8, 25219.4", \
                            "8377.55, 9866.46, 12518.7, 17120.4, 26695.8");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("energy_5x5") {
                    values ("0.000584442, 0.000586978, 0.000590179, 0.000593021, 0.000596361", \
                            "0.000583332, 0.000586062, 0.000589418, 0.000593586, 0.00059893", \
                            "0.000582415, 0.000584806, 0.000587762, 0.000591109, 0.000594754", \
                            "0.000582063, 0.000583883, 0.000586664, 0.000590077, 0.000593901", \
                            "0.000582652, 0.000583818, 0.000585799, 0.000588666, 0.000591911");
                }
                fall_power ("energy_5x5") {
                    values ("0.000234395, 0.000245342, 0.000257637, 0.000270747, 0.000283937", \
                            "0.000234168, 0.000244781, 0.000257211, 0.000270243, 0.000283616", \
                            "0.00023411, 0.000244202, 0.000256315, 0.000269525, 0.000282884", \
                            "0.000235183, 0.000244025, 0.000255342, 0.00026831, 0.000281962", \
                            "0.000238438, 0.000245412, 0.000255135, 0.00026718, 0.000280701");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("7136.12, 8726.67, 11880.2, 18138, 30582", \
                            "7956.57, 9545.87, 12699.9, 18957.9, 31411.8", \
                            "9652.67, 11233.9, 14388, 20632.5, 33077.1", \
                            "12973.6, 14639.8, 17824.4, 24053.2, 36472.8", \
                            "18906.3, 20825.6, 24347.4, 30923.9, 43361");
                }
                rise_transition ("delay_5x5") {
                    values ("6405.71, 8357.27, 12247.2, 20011.9, 35520.5", \
                            "6397.03, 8356.58, 12244.8, 20011.7, 35520.4", \
                            "6495.62, 8407.09, 12255.2, 20024.2, 35519", \
                            "7190.65, 8967.19, 12635.3, 20183.7, 35568.8", \
                            "9150.94, 10866.6, 14348.4, 21334.2, 36143.2");
                }
                cell_fall ("delay_5x5") {
                    values ("2382.44, 2581.22, 2964.02, 3694.49, 5123.03", \
                            "3850.41, 4144.88, 4609.72, 5398.69, 6885.89", \
                            "6339.78, 6756.5, 7475.39, 8604.67, 10259.5", \
                            "10755.2, 11357.6, 12383.7, 14007.6, 16514.9", \
                            "18603, 19568, 21112, 23454.7, 26995.5");
                }
                fall_transition ("delay_5x5") {
                    values ("1030.97, 1262.99, 1741.02, 2768.06, 4868.55", \
                            "1451.84, 1668.32, 2103.07, 3012.51, 4988.07", \
                            "2126.66, 2468.21, 2996.7, 3834.51, 5602.07", \
                            "3207.71, 3616.85, 4365.8, 5623.58, 7354.09", \
                            "5350.81, 5805.19, 6645.12, 8160.9, 10819.8");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("energy_5x5") {
                    values ("0.000780367, 0.000785498, 0.000792244, 0.000798757, 0.000805747", \
                            "0.000776362, 0.000781972, 0.000788714, 0.000796086, 0.000803406", \
                            "0.00077271, 0.000777981, 0.000784477, 0.000791995, 0.0008003", \
                            "0.000769678, 0.000774318, 0.00078059, 0.000788022, 0.000796127", \
                            "0.000767688, 0.000771668, 0.000777269, 0.000784207, 0.000791942");
                }
                fall_power ("energy_5x5") {
                    values ("-5.46999e-05, -5.24854e-05, -5.01007e-05, -4.75924e-05, -4.60366e-05", \
                            "-5.99853e-05, -5.71787e-05, -5.32672e-05, -4.99979e-05, -4.70877e-05", \
                            "-6.71734e-05, -6.36309e-05, -5.89224e-05, -5.40938e-05, -5.00027e-05", \
                            "-7.43892e-05, -7.11397e-05, -6.64982e-05, -6.02336e-05, -5.49805e-05", \
                            "-8.07974e-05, -7.79679e-05, -7.36353e-05, -6.80753e-05, -6.15756e-05");
                }
            }
        }
    }

    cell ("eg_maj3_1") {
        area : 11.2608;
        cell_leakage_power : 0.000412864;
        leakage_power () {
            when : "!A & !B & !C";
            value : 0.000319189;
        }
        leakage_power () {
            when : "!A & !B & C";
            value : 0.000366894;
        }
        leakage_power () {
            when : "!A & B & !C";
            value : 0.000357353;
        }
        leakage_power () {
            when : "!A & B & C";
            value : 0.00061149;
        }
        leakage_power () {
            when : "A & !B & !C";
            value : 0.000371231;
        }
        leakage_power () {
            when : "A & !B & C";
            value : 0.0005395;
        }
        leakage_power () {
            when : "A & B & !C";
            value : 0.000517815;
        }
        leakage_power () {
            when : "A & B & C";
            value : 0.000219442;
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
            capacitance : 0.00209662;
            rise_capacitance : 0.00205819;
            fall_capacitance : 0.00213505;
            max_transition : 24000;
        }
        pin ("B") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00249686;
            rise_capacitance : 0.00246736;
            fall_capacitance : 0.00252635;
            max_transition : 24000;
        }
        pin ("C") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00110753;
            rise_capacitance : 0.00108983;
            fall_capacitance : 0.00112523;
            max_transition : 24000;
        }
        pin ("X") {
            direction : output;
            function : "(A & B) | (A & C) | (B & C)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0164;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("12169.5, 13076.2, 14846.2, 18348.8, 25333.2", \
                            "13896.3, 14803.3, 16576.3, 20082.1, 27066.9", \
                            "17238.2, 18145.7, 19916.3, 23418.7, 30396.6", \
                            "23579, 24489.5, 26261, 29770.7, 36761.1", \
                            "35267.7, 36192.6, 37965, 41469, 48436.4");
                }
                rise_transition ("delay_5x5") {
                    values ("2965.01, 4157.89, 6635.3, 11682.3, 21814.9", \
                            "2964.98, 4157.79, 6635.2, 11681.9, 21815.1", \
                            "2965.88, 4158.38, 6634.67, 11681.3, 21815.8", \
                            "2990.24, 4174.82, 6641.76, 11681.4, 21813.7", \
                            "3139.47, 4273.79, 6686.54, 11692.9, 21816.9");
                }
                cell_fall ("delay_5x5") {
                    values ("17539, 18225.3, 19276, 20989.9, 24061.9", \
                            "18886, 19570.1, 20622.2, 22335.4, 25413.4", \
                            "21505.1, 22185.3, 23238.3, 24959.8, 28035.1", \
                            "26528, 27200.4, 28255.3, 29983.5, 33071", \
                            "35966.7, 36635.6, 37695.5, 39432.7, 42527.5");
                }
                fall_transition ("delay_5x5") {
                    values ("2380.28, 2850.54, 3794.37, 5760.87, 9892.84", \
                            "2380.32, 2850.79, 3793.95, 5762.21, 9891.98", \
                            "2380.54, 2851.16, 3794.28, 5761.36, 9893.19", \
                            "2403.8, 2872.44, 3812.27, 5777.44, 9898.7", \
                            "2486.6, 2942.26, 3867.77, 5811.81, 9916.53");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    values ("0.000364781, 0.000371181, 0.000377754, 0.000384306, 0.000388225", \
                            "0.000364573, 0.000370882, 0.000377556, 0.000383193, 0.000388232", \
                            "0.000363887, 0.000369576, 0.000375785, 0.000381432, 0.000387666", \
                            "0.000363044, 0.000368179, 0.000374077, 0.000380279, 0.000390093", \
                            "0.000363064, 0.000367193, 0.000372352, 0.000377984, 0.000382588");
                }
                fall_power ("energy_5x5") {
                    values ("0.001029, 0.00103927, 0.00105084, 0.00106174, 0.00107208", \
                            "0.00102928, 0.00103906, 0.0010499, 0.00106131, 0.00107261", \
                            "0.00102979, 0.00103875, 0.00104889, 0.00105942, 0.00106958", \
                            "0.00103105, 0.0010385, 0.00104779, 0.00105762, 0.00106775", \
                            "0.00103363, 0.00103929, 0.00104699, 0.00105618, 0.00106568");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("12823.3, 13749.5, 15518.5, 19007.7, 25973.2", \
                            "14525, 15451.1, 17223.1, 20718.3, 27686.5", \
                            "17842.9, 18769.4, 20541.2, 24032.5, 30997.8", \
                            "24162.1, 25094.5, 26871.2, 30364.8, 37338.2", \
                            "35831.1, 36801.6, 38591.2, 42083, 49042.7");
                }
                rise_transition ("delay_5x5") {
                    values ("3129.3, 4249.08, 6646.56, 11640.4, 21756", \
                            "3129.66, 4249.37, 6646.77, 11640.3, 21756", \
                            "3131.59, 4251.01, 6647.39, 11640.4, 21757.2", \
                            "3176.62, 4284.48, 6665.78, 11646.6, 21757.7", \
                            "3403.77, 4459.31, 6757.61, 11677.7, 21769.7");
                }
                cell_fall ("delay_5x5") {
                    values ("17736.9, 18492.3, 19616.4, 21383.9, 24471.2", \
                            "19042.3, 19794.3, 20918.5, 22683.5, 25776.9", \
                            "21618.5, 22365.1, 23488.3, 25258.8, 28348.4", \
                            "26587.1, 27327.2, 28454.8, 30238, 33338.2", \
                            "35920.6, 36668.9, 37812.4, 39616.1, 42728.9");
                }
                fall_transition ("delay_5x5") {
                    values ("2704.52, 3132.16, 4004.05, 5864.89, 9876.06", \
                            "2703.52, 3131.52, 4004.35, 5866.06, 9873.62", \
                            "2701.81, 3130.09, 4003.59, 5865.52, 9875.59", \
                            "2733.69, 3161.15, 4029.88, 5886.76, 9889.12", \
                            "2877.15, 3284.84, 4124.27, 5949.74, 9919.81");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    values ("0.000297468, 0.000299539, 0.000301522, 0.000303658, 0.000304875", \
                            "0.000292299, 0.000294465, 0.000296943, 0.000299039, 0.000300966", \
                            "0.000284652, 0.000286618, 0.000288756, 0.000290277, 0.000292814", \
                            "0.000275113, 0.000277009, 0.000279347, 0.000281448, 0.00028581", \
                            "0.000265794, 0.000267411, 0.000269854, 0.000272174, 0.000274151");
                }
                fall_power ("energy_5x5") {
                    values ("0.00102908, 0.00103363, 0.00103955, 0.00104503, 0.00105088", \
                            "0.00102523, 0.00102955, 0.00103478, 0.00104087, 0.00104723", \
                            "0.0010206, 0.00102452, 0.00102929, 0.00103442, 0.00103978", \
                            "0.00101579, 0.00101898, 0.00102335, 0.00102817, 0.00103306", \
                            "0.00101149, 0.00101396, 0.00101744, 0.00102186, 0.00102643");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("11223.8, 12211.2, 13994.4, 17483.9, 24444.3", \
                            "12626.9, 13613.8, 15395.4, 18885.2, 25852.9", \
                            "15474.5, 16464.5, 18247.3, 21734.6, 28695.8", \
                            "21082.6, 22094.1, 23883.8, 27368.7, 34320.1", \
                            "31215.6, 32376.2, 34229.6, 37716.2, 44654");
                }
                rise_transition ("delay_5x5") {
                    values ("3589.08, 4590.58, 6770.32, 11658.5, 21755.7", \
                            "3591.97, 4593.49, 6771.41, 11658.5, 21755.4", \
                            "3611.7, 4608.76, 6778.7, 11658.9, 21754.7", \
                            "3727.4, 4704.29, 6828.68, 11670.9, 21757.5", \
                            "4364.93, 5252.74, 7165.38, 11770.8, 21777.8");
                }
                cell_fall ("delay_5x5") {
                    values ("15858.8, 16595.7, 17705.2, 19463.4, 22534.8", \
                            "16910.1, 17643.6, 18749.7, 20501.9, 23572.5", \
                            "19069, 19796.6, 20900.3, 22646.9, 25708.6", \
                            "23433.6, 24158.7, 25262.9, 27017.4, 30082.3", \
                            "31898.4, 32658.4, 33797.8, 35581.8, 38658.2");
                }
                fall_transition ("delay_5x5") {
                    values ("2867.26, 3285.77, 4114.08, 5929.76, 9901.3", \
                            "2876.83, 3290.32, 4116.24, 5929.2, 9898.91", \
                            "2896.06, 3301.53, 4120.09, 5931.3, 9900.02", \
                            "2961.21, 3350.55, 4152.98, 5956.28, 9916.53", \
                            "3259.99, 3591.72, 4336.22, 6072.07, 9973.2");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("energy_5x5") {
                    values ("0.000411818, 0.000413684, 0.000415802, 0.000417498, 0.000419425", \
                            "0.000409389, 0.000411195, 0.000413283, 0.000415134, 0.000417826", \
                            "0.000405562, 0.000407328, 0.000409401, 0.000411652, 0.000415249", \
                            "0.000401063, 0.000402749, 0.000404782, 0.000407128, 0.00041042", \
                            "0.000396189, 0.000397796, 0.000399429, 0.000401084, 0.000399831");
                }
                fall_power ("energy_5x5") {
                    values ("0.00082541, 0.000828506, 0.000832412, 0.00083603, 0.000839496", \
                            "0.000823618, 0.000826559, 0.00083006, 0.000833803, 0.000836849", \
                            "0.000820919, 0.00082365, 0.000826906, 0.000830324, 0.00083432", \
                            "0.000817875, 0.000820246, 0.000823277, 0.000826555, 0.000829551", \
                            "0.000814823, 0.000816729, 0.00081963, 0.000822883, 0.000826674");
                }
            }
        }
    }
}
