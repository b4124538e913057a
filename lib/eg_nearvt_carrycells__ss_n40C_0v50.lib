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
            capacitance : 0.00103045;
            rise_capacitance : 0.00101638;
            fall_capacitance : 0.00104451;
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
            capacitance : 0.00106071;
            rise_capacitance : 0.00104365;
            fall_capacitance : 0.00107778;
            max_transition : 24000;
        }
        pin ("B") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00107215;
            rise_capacitance : 0.00104657;
            fall_capacitance : 0.00109773;
            max_transition : 24000;
        }
        pin ("C") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00104276;
            rise_capacitance : 0.00101704;
            fall_capacitance : 0.00106847;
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
}
