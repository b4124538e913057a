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
            capacitance : 0.00106842;
            rise_capacitance : 0.0010515;
            fall_capacitance : 0.00108533;
            max_transition : 24000;
        }
        pin ("B") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00106878;
            rise_capacitance : 0.00104309;
            fall_capacitance : 0.00109447;
            max_transition : 24000;
        }
        pin ("C") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00104063;
            rise_capacitance : 0.00101488;
            fall_capacitance : 0.00106639;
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
                    values ("4142.61, 5016.04, 6758.7, 10238.5, 17190", \
                            "5461.06, 6363.86, 8131.97, 11612.6, 18566.5", \
                            "7941.8, 8946.7, 10776.4, 14347.1, 21318.3", \
                            "12095.7, 13411.3, 15734.9, 19587.8, 26759.3", \
                            "19127.6, 20974.6, 24036.2, 29077.2, 37199.5");
                }
                rise_transition ("delay_5x5") {
                    values ("3637.59, 4891.49, 7407.54, 12465.6, 22595.8", \
                            "3820.58, 5011.09, 7480.55, 12499.1, 22596.7", \
                            "4472.34, 5590.02, 7903.44, 12688.4, 22690.2", \
                            "6009.22, 7160.96, 9274.53, 13766.4, 23167", \
                            "8852.74, 10083.9, 12477.4, 16806.7, 25536.1");
                }
                cell_fall ("delay_5x5") {
                    values ("6714.67, 8415.83, 11807.5, 18578.3, 32105.9", \
                            "7940.48, 9642.72, 13036.6, 19809.3, 33340", \
                            "10412.5, 12130.2, 15527.2, 22293.1, 35819.5", \
                            "15124.5, 17030.9, 20512.8, 27318.9, 40816.6", \
                            "23489.8, 25783.6, 29940.9, 37278.1, 50901");
                }
                fall_transition ("delay_5x5") {
                    values ("6160.14, 8312.75, 12617.2, 21225.4, 38441.8", \
                            "6181.1, 8323.1, 12617.2, 21225.6, 38441.5", \
                            "6440.49, 8468.91, 12675.6, 21237.6, 38441.7", \
                            "7458.63, 9352.64, 13289.4, 21445.3, 38489.2", \
                            "9488.81, 11580.4, 15427.3, 23046.3, 39097.6");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    values ("0.000361282, 0.000362075, 0.000362996, 0.000363419, 0.000363778", \
                            "0.000359162, 0.00036035, 0.000361571, 0.000362528, 0.000363038", \
                            "0.000356306, 0.000357764, 0.00035924, 0.000360708, 0.000361607", \
                            "0.00035329, 0.000354673, 0.000356564, 0.000358576, 0.000359446", \
                            "0.000350498, 0.000351851, 0.000353667, 0.000355564, 0.000357374");
                }
                fall_power ("energy_5x5") {
                    values ("0.000166537, 0.000167313, 0.000168102, 0.000168848, 0.000169382", \
                            "0.000164256, 0.000165455, 0.000166779, 0.000167929, 0.000168866", \
                            "0.000161278, 0.000162705, 0.00016449, 0.000166312, 0.000167745", \
                            "0.000158118, 0.000159574, 0.000161532, 0.000163829, 0.000166031", \
                            "0.000155063, 0.000156442, 0.000158378, 0.00016081, 0.00016337");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("4355.13, 5239.17, 6998.92, 10500.4, 17479", \
                            "5685.28, 6595.4, 8373.22, 11875.4, 18854.1", \
                            "8216.95, 9197.84, 11031.3, 14614.6, 21607.6", \
                            "12477, 13768.9, 16051.5, 19870.6, 27056.9", \
                            "19727.2, 21490.3, 24470.8, 29458.1, 37515.7");
                }
                rise_transition ("delay_5x5") {
                    values ("3805.41, 5067.3, 7595.39, 12670.4, 22818.6", \
                            "3951.8, 5165.95, 7664.06, 12699.5, 22819.5", \
                            "4544.57, 5694.39, 8039.2, 12875.5, 22906.8", \
                            "6016.86, 7184.6, 9342.55, 13897, 23359.5", \
                            "8688.18, 9988.42, 12464.2, 16848.9, 25672.6");
                }
                cell_fall ("delay_5x5") {
                    values ("7859.41, 9552.29, 12935.2, 19698.9, 33221.3", \
                            "9323.2, 11018.8, 14403.9, 21168.6, 34691.8", \
                            "12220.1, 13938.1, 17329.3, 24097.2, 37620.8", \
                            "17773.8, 19593, 23091.6, 29941.2, 43474.1", \
                            "27488.8, 29837.3, 34058.2, 41319, 55125.4");
                }
                fall_transition ("delay_5x5") {
                    values ("6160.37, 8312.8, 12617.2, 21225.5, 38441.5", \
                            "6169.79, 8314.46, 12617.2, 21225.6, 38441.3", \
                            "6288.95, 8400.27, 12662.1, 21228.5, 38441.4", \
                            "7056.18, 9031.17, 13037.2, 21397.3, 38475.4", \
                            "8929.34, 11076.7, 14935.1, 22706.3, 38942.3");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    values ("0.000424757, 0.000429211, 0.000434432, 0.000439415, 0.000444777", \
                            "0.000423662, 0.00042824, 0.000433352, 0.00043883, 0.000444002", \
                            "0.000422392, 0.000426885, 0.000432016, 0.000437465, 0.000442971", \
                            "0.000421435, 0.000425424, 0.000430645, 0.000436459, 0.00044135", \
                            "0.000421408, 0.000424797, 0.000429448, 0.000434777, 0.000440523");
                }
                fall_power ("energy_5x5") {
                    values ("0.000170148, 0.000170496, 0.0001709, 0.000171312, 0.000171207", \
                            "0.000169364, 0.000169765, 0.000170171, 0.000170523, 0.000170865", \
                            "0.000168338, 0.000168819, 0.000169406, 0.000170063, 0.000170484", \
                            "0.000167282, 0.000167749, 0.000168374, 0.00016919, 0.000169972", \
                            "0.000166271, 0.000166702, 0.000167315, 0.000168108, 0.000168893");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("4496.27, 5393.16, 7171.18, 10697, 17705.4", \
                            "5836.32, 6755.67, 8547.33, 12072.2, 19080", \
                            "8402.28, 9374.27, 11217.1, 14817.4, 21833.3", \
                            "12744.8, 14024.4, 16283.1, 20086.2, 27291.3", \
                            "20149.8, 21866.6, 24796.8, 29751, 37766.4");
                }
                rise_transition ("delay_5x5") {
                    values ("3932.36, 5200.58, 7737.52, 12823.2, 22982.1", \
                            "4052.68, 5283.22, 7799.96, 12847.7, 22982.5", \
                            "4603.75, 5770.03, 8135.93, 13010.8, 23064.7", \
                            "6023.43, 7196.53, 9383.86, 13980.3, 23490.6", \
                            "8562.77, 9900.41, 12432, 16855.3, 25750.4");
                }
                cell_fall ("delay_5x5") {
                    values ("8446.14, 10142.8, 13523.5, 20281.2, 33800.7", \
                            "10071.1, 11767.9, 15153.6, 21916.4, 35439.7", \
                            "13163.8, 14870.5, 18260.6, 25023.3, 38546.6", \
                            "18958, 20730.5, 24208.9, 31031.3, 44559.5", \
                            "29228, 31455.5, 35458.8, 42593.9, 56363.1");
                }
                fall_transition ("delay_5x5") {
                    values ("6160.38, 8312.79, 12617.2, 21225.4, 38441.3", \
                            "6161.69, 8312.88, 12617.2, 21225.6, 38441.5", \
                            "6236.7, 8368.48, 12641.6, 21225.5, 38441.9", \
                            "6716.44, 8752.66, 12889.1, 21356.8, 38461.1", \
                            "8342.77, 10463.8, 14421.8, 22355, 38856.5");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("energy_5x5") {
                    values ("0.000478267, 0.000486946, 0.000496982, 0.000507235, 0.000518017", \
                            "0.000478097, 0.000486595, 0.000496272, 0.00050672, 0.000517182", \
                            "0.000478232, 0.00048632, 0.000495736, 0.000505855, 0.000516356", \
                            "0.000479395, 0.000486444, 0.00049548, 0.000505639, 0.00051546", \
                            "0.000482303, 0.000488032, 0.000495923, 0.000505227, 0.000515348");
                }
                fall_power ("energy_5x5") {
                    values ("0.000168276, 0.000168478, 0.000168518, 0.000168458, 0.00016893", \
                            "0.000167633, 0.000168044, 0.00016855, 0.000168869, 0.000169148", \
                            "0.000166705, 0.000167107, 0.000167578, 0.000168019, 0.00016852", \
                            "0.000165823, 0.000166223, 0.00016673, 0.000167313, 0.000168061", \
                            "0.000164952, 0.000165307, 0.000165805, 0.000166427, 0.000167128");
                }
            }
        }
    }

    cell ("eg_a21oi_1") {
        area : 7.5072;
        cell_leakage_power : 0.000325369;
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
            value : 0.000109288;
        }
        leakage_power () {
            when : "!A1 & A2 & B1";
            value : 0.000567255;
        }
        leakage_power () {
            when : "A1 & !A2 & !B1";
            value : 0.000120563;
        }
        leakage_power () {
            when : "A1 & !A2 & B1";
            value : 0.00057159;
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
            capacitance : 0.00107128;
            rise_capacitance : 0.00104536;
            fall_capacitance : 0.00109719;
            max_transition : 24000;
        }
        pin ("A2") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00105868;
            rise_capacitance : 0.00104122;
            fall_capacitance : 0.00107614;
            max_transition : 24000;
        }
        pin ("B1") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00208865;
            rise_capacitance : 0.00205526;
            fall_capacitance : 0.00212204;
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
                    values ("9105.67, 10783.2, 14027.6, 20375.1, 32908.5", \
                            "10476.8, 12152.5, 15398.5, 21749.9, 34290.4", \
                            "13148.7, 14848.6, 18111.1, 24466.7, 37006.9", \
                            "18239.6, 19985.7, 23331, 29812.1, 42389.9", \
                            "27061.4, 29255.4, 33195, 40016.3, 52924.6");
                }
                rise_transition ("delay_5x5") {
                    values ("6473.39, 8420.32, 12308.5, 20072.6, 35581.1", \
                            "6487.63, 8425.07, 12308.8, 20072.8, 35581.1", \
                            "6613.6, 8533.05, 12379.8, 20091.4, 35581.3", \
                            "7222.05, 9029.18, 12735.6, 20330, 35688.9", \
                            "9116.87, 11010.4, 14510.1, 21598.8, 36318.6");
                }
                cell_fall ("delay_5x5") {
                    values ("6587.26, 7661.85, 9775.85, 13944.8, 22188.9", \
                            "8259.04, 9333.14, 11448.1, 15615.3, 23860.1", \
                            "11491.5, 12596.1, 14735.8, 18904.8, 27153", \
                            "17623.9, 18821.4, 21065.5, 25386.6, 33688", \
                            "28149.5, 29838.2, 32851.1, 37750.5, 46460.3");
                }
                fall_transition ("delay_5x5") {
                    values ("4841.6, 6207.25, 8923.12, 14326.9, 25090.7", \
                            "4861.19, 6215.49, 8921.44, 14327.1, 25090.4", \
                            "5019.26, 6350.52, 9020.63, 14363.8, 25090.7", \
                            "5906.19, 7121.79, 9588.06, 14694.6, 25254.7", \
                            "8001.49, 9457.67, 11931.8, 16614.9, 26269.7");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_5x5") {
                    values ("0.000669938, 0.000676383, 0.00068382, 0.000691718, 0.000699895", \
                            "0.000669792, 0.000675988, 0.000683484, 0.000692243, 0.000702754", \
                            "0.000669926, 0.000675691, 0.000682703, 0.000690391, 0.000698603", \
                            "0.000671188, 0.000676014, 0.000682496, 0.000690174, 0.00069845", \
                            "0.000674083, 0.000677604, 0.00068284, 0.000689684, 0.00069729");
                }
                fall_power ("energy_5x5") {
                    values ("0.000234878, 0.000245669, 0.000257839, 0.000270805, 0.000283815", \
                            "0.000235142, 0.00024562, 0.000257781, 0.000270455, 0.000283557", \
                            "0.000235928, 0.000245756, 0.000257502, 0.000270217, 0.000283242", \
                            "0.000238108, 0.000246706, 0.000257586, 0.000269975, 0.000282998", \
                            "0.000242569, 0.000249285, 0.000258557, 0.000269929, 0.000282557");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("8554.08, 10209.3, 13423.3, 19730.9, 32217.7", \
                            "9919.69, 11575.2, 14790.6, 21102.8, 33598.4", \
                            "12572.6, 14255.9, 17497.8, 23816.4, 36313.2", \
                            "17611.4, 19367.3, 22692, 29146.9, 41691.1", \
                            "26219.9, 28446.2, 32449.4, 39324.2, 52204.8");
                }
                rise_transition ("delay_5x5") {
                    values ("6198.28, 8131.31, 11999.9, 19737.2, 35210.3", \
                            "6220.57, 8140.92, 12000.4, 19737, 35210.4", \
                            "6361.46, 8260.89, 12083.5, 19762.6, 35210.7", \
                            "7078.14, 8845.22, 12490.3, 20012.4, 35329.7", \
                            "9023.28, 10916.7, 14383.9, 21389.6, 35997.2");
                }
                cell_fall ("delay_5x5") {
                    values ("5870.04, 6943.95, 9059.08, 13228.4, 21473.1", \
                            "7273.86, 8343.46, 10454.6, 14620.4, 22864.6", \
                            "10061.2, 11144.5, 13273.6, 17427.8, 25659.8", \
                            "15267.4, 16555.4, 18817.1, 23047.1, 31297.3", \
                            "24341.3, 25954.2, 28859.1, 33932.1, 42489.3");
                }
                fall_transition ("delay_5x5") {
                    values ("4840.33, 6206.79, 8923.17, 14326.7, 25090.8", \
                            "4871.41, 6228.04, 8929.36, 14326.9, 25090.8", \
                            "5185.93, 6450.54, 9044.58, 14379.8, 25091.9", \
                            "6368.21, 7545.52, 9947.09, 14872.8, 25263.3", \
                            "8422.53, 9908.65, 12553.7, 17154.8, 26733.5");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("energy_5x5") {
                    values ("0.000597172, 0.000599807, 0.000602913, 0.000606044, 0.000609197", \
                            "0.000596111, 0.000598777, 0.000602132, 0.000606344, 0.000611992", \
                            "0.000595135, 0.00059751, 0.000600571, 0.000603962, 0.00060755", \
                            "0.000594717, 0.000596602, 0.000599438, 0.000602884, 0.000606807", \
                            "0.000595266, 0.000596452, 0.000598477, 0.000601469, 0.000604837");
                }
                fall_power ("energy_5x5") {
                    values ("0.000232794, 0.000243552, 0.000255739, 0.000268792, 0.000281947", \
                            "0.000232512, 0.000243067, 0.000255284, 0.000268256, 0.000281599", \
                            "0.000232351, 0.0002423, 0.000254349, 0.000267469, 0.000280856", \
                            "0.00023328, 0.000242029, 0.000253298, 0.000266269, 0.000279904", \
                            "0.000236365, 0.000243294, 0.000252989, 0.000265035, 0.00027858");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("7178.31, 8768.02, 11920.6, 18177.6, 30620.8", \
                            "7998.6, 9587.16, 12740.4, 18997.3, 31450.4", \
                            "9694.29, 11275.5, 14428.4, 20673.1, 33115.9", \
                            "13019.1, 14683.4, 17864.9, 24093.1, 36511.2", \
                            "18960.7, 20875.2, 24392, 30965.3, 43400.4");
                }
                rise_transition ("delay_5x5") {
                    values ("6467.38, 8418.82, 12308.5, 20072.8, 35581.1", \
                            "6459.07, 8418.03, 12305.9, 20072.5, 35580.9", \
                            "6556.19, 8467.6, 12316, 20085.1, 35579.5", \
                            "7249.03, 9024.55, 12694.7, 20243.6, 35629.3", \
                            "9210.14, 10925.1, 14405.7, 21391.9, 36202.4");
                }
                cell_fall ("delay_5x5") {
                    values ("2388.89, 2587.24, 2969.59, 3699.88, 5128.26", \
                            "3860.15, 4153.04, 4616.03, 5404.48, 6891.23", \
                            "6353.58, 6768.47, 7485.46, 8611.49, 10265.2", \
                            "10775.5, 11375, 12397.9, 14018.7, 16522.7", \
                            "18636.7, 19595.2, 21133, 23470.7, 27007.1");
                }
                fall_transition ("delay_5x5") {
                    values ("1039.06, 1271.11, 1750.04, 2777.01, 4877.54", \
                            "1459.78, 1676.08, 2110.96, 3020.69, 4997.04", \
                            "2139.89, 2479.94, 3005.13, 3842.82, 5610.23", \
                            "3224.07, 3631.38, 4378.94, 5633.81, 7361.46", \
                            "5370.32, 5822.71, 6661.68, 8174.14, 10831.1");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("energy_5x5") {
                    values ("0.000793678, 0.000798873, 0.000805305, 0.000812183, 0.00081867", \
                            "0.000789867, 0.000795203, 0.000801799, 0.000809078, 0.000816789", \
                            "0.000786226, 0.000791356, 0.000797818, 0.000805226, 0.000813268", \
                            "0.000783188, 0.000787799, 0.000794011, 0.000801299, 0.000809275", \
                            "0.000781198, 0.000785099, 0.000790635, 0.000797569, 0.000805305");
                }
                fall_power ("energy_5x5") {
                    values ("-6.10324e-05, -5.88852e-05, -5.65443e-05, -5.40606e-05, -5.24971e-05", \
                            "-6.62247e-05, -6.33075e-05, -5.96471e-05, -5.64214e-05, -5.35414e-05", \
                            "-7.34113e-05, -6.99596e-05, -6.52522e-05, -6.05705e-05, -5.64191e-05", \
                            "-8.0608e-05, -7.74018e-05, -7.28065e-05, -6.65322e-05, -6.13918e-05", \
                            "-8.69935e-05, -8.42083e-05, -7.99199e-05, -7.44012e-05, -6.79567e-05");
                }
            }
        }
    }

    cell ("eg_maj3_1") {
        area : 11.2608;
        cell_leakage_power : 0.000412715;
        leakage_power () {
            when : "!A & !B & !C";
            value : 0.000318864;
        }
        leakage_power () {
            when : "!A & !B & C";
            value : 0.000366569;
        }
        leakage_power () {
            when : "!A & B & !C";
            value : 0.000357028;
        }
        leakage_power () {
            when : "!A & B & C";
            value : 0.00061149;
        }
        leakage_power () {
            when : "A & !B & !C";
            value : 0.000370906;
        }
        leakage_power () {
            when : "A & !B & C";
            value : 0.000539605;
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
            capacitance : 0.00206119;
            rise_capacitance : 0.00202348;
            fall_capacitance : 0.0020989;
            max_transition : 24000;
        }
        pin ("B") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0024973;
            rise_capacitance : 0.00246751;
            fall_capacitance : 0.00252708;
            max_transition : 24000;
        }
        pin ("C") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00110782;
            rise_capacitance : 0.00109012;
            fall_capacitance : 0.00112552;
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
                    values ("11982.8, 12899.5, 14686.9, 18219.7, 25241.4", \
                            "13655.8, 14571.7, 16358.1, 19887.1, 26911.3", \
                            "16924.5, 17839.1, 19624.3, 23149.7, 30160.5", \
                            "23203, 24118.3, 25902.5, 29433.2, 36458.9", \
                            "34769, 35697.5, 37480.5, 40999.9, 47993.5");
                }
                rise_transition ("delay_5x5") {
                    values ("2990.14, 4191.44, 6684, 11750, 21899.4", \
                            "2989.8, 4191.19, 6683.67, 11750.2, 21900.4", \
                            "2989.23, 4189.72, 6681.3, 11746.9, 21897.9", \
                            "3009.81, 4201.17, 6682.78, 11742.3, 21892", \
                            "3172.28, 4301.59, 6723.6, 11747.1, 21889.1");
                }
                cell_fall ("delay_5x5") {
                    values ("17500.7, 18191.6, 19246, 20963.6, 24034.3", \
                            "18847.8, 19536.5, 20592.1, 22309.5, 25387.2", \
                            "21468, 22152.3, 23209.2, 24934.3, 28009.8", \
                            "26494.5, 27170.3, 28229.7, 29959.5, 33047", \
                            "35941.3, 36613, 37677.6, 39418, 42513.4");
                }
                fall_transition ("delay_5x5") {
                    values ("2367.9, 2836.92, 3777.94, 5748.43, 9872.98", \
                            "2367.85, 2836.76, 3777.94, 5748.18, 9872.39", \
                            "2368.22, 2837.06, 3778.24, 5747.01, 9872.58", \
                            "2391.79, 2858.47, 3799.75, 5761.48, 9879.48", \
                            "2475.13, 2928.67, 3856.88, 5799, 9896.79");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    values ("0.000392368, 0.000405718, 0.000419338, 0.000432368, 0.000443989", \
                            "0.00039247, 0.000405325, 0.000418645, 0.00043095, 0.000442996", \
                            "0.000392779, 0.000404504, 0.000417229, 0.000429959, 0.00044213", \
                            "0.000394126, 0.000404272, 0.000416112, 0.000429377, 0.000446048", \
                            "0.000397572, 0.000405662, 0.000415388, 0.000426293, 0.000435704");
                }
                fall_power ("energy_5x5") {
                    values ("0.00106409, 0.00107474, 0.00108591, 0.00109702, 0.00110776", \
                            "0.00106434, 0.00107417, 0.00108528, 0.00109658, 0.00110798", \
                            "0.00106501, 0.0010741, 0.00108419, 0.00109485, 0.00110549", \
                            "0.00106648, 0.001074, 0.00108335, 0.00109334, 0.0011034", \
                            "0.0010693, 0.00107501, 0.00108278, 0.00109194, 0.00110163");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("12216.1, 13137.9, 14903.7, 18389.4, 25354.9", \
                            "13918.5, 14840.2, 16608.7, 20100.7, 27068.6", \
                            "17227.1, 18149, 19917.6, 23403.5, 30359.1", \
                            "23496.3, 24424.5, 26197.3, 29688.5, 36656.9", \
                            "34972.3, 35941.5, 37731.9, 41219.8, 48173");
                }
                rise_transition ("delay_5x5") {
                    values ("3095.57, 4221.8, 6627.86, 11628.6, 21746.4", \
                            "3096.14, 4222.36, 6627.88, 11628.6, 21746.2", \
                            "3099.71, 4224.64, 6628.91, 11628.5, 21747.4", \
                            "3145.07, 4258.29, 6647.47, 11634.6, 21748.2", \
                            "3406.29, 4459.86, 6753.16, 11669.3, 21760.5");
                }
                cell_fall ("delay_5x5") {
                    values ("17580.8, 18342.2, 19471.8, 21250.2, 24338.4", \
                            "18898.5, 19656.7, 20785.2, 22561.7, 25656.7", \
                            "21489, 22240.9, 23368, 25147.8, 28238.5", \
                            "26469.9, 27215.6, 28346.9, 30136.8, 33240.2", \
                            "35813.8, 36568.3, 37717.5, 39527.7, 42645.9");
                }
                fall_transition ("delay_5x5") {
                    values ("2707.27, 3131.36, 3998.92, 5861.77, 9863.74", \
                            "2706.53, 3131.03, 3997.85, 5860.55, 9863.83", \
                            "2705.08, 3129.85, 3997.98, 5862.24, 9864.77", \
                            "2737.63, 3161.6, 4026.09, 5885.3, 9873.23", \
                            "2886.88, 3289.69, 4124.97, 5950.43, 9906.6");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    values ("0.000216025, 0.000217984, 0.000219852, 0.000221288, 0.000223465", \
                            "0.000211406, 0.000213541, 0.000215828, 0.000217414, 0.000220036", \
                            "0.000204418, 0.000206278, 0.000208331, 0.000209432, 0.000212024", \
                            "0.000195783, 0.000197684, 0.000199872, 0.000201888, 0.00020613", \
                            "0.000187409, 0.000189301, 0.000191179, 0.00019293, 0.000193471");
                }
                fall_power ("energy_5x5") {
                    values ("0.00108995, 0.00109496, 0.00110032, 0.00110616, 0.00111183", \
                            "0.00108667, 0.00109104, 0.0010965, 0.00110257, 0.00110869", \
                            "0.00108281, 0.00108688, 0.00109148, 0.00109675, 0.00110226", \
                            "0.00107882, 0.00108208, 0.00108647, 0.00109144, 0.00109608", \
                            "0.00107539, 0.00107787, 0.00108138, 0.00108569, 0.00109023");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("10973.4, 11953.1, 13732, 17220, 24180.1", \
                            "12389.4, 13368.8, 15146.9, 18634.1, 25602.1", \
                            "15259.2, 16242, 18019.7, 21506, 28466.2", \
                            "20893.8, 21899.2, 23684.1, 27166.2, 34115.5", \
                            "31022.8, 32177.4, 34026.8, 37511.1, 44449.7");
                }
                rise_transition ("delay_5x5") {
                    values ("3553.25, 4557.9, 6745.8, 11644.7, 21746.6", \
                            "3556.47, 4560.84, 6747.99, 11644.6, 21746.4", \
                            "3578.14, 4577.76, 6755.45, 11645.1, 21746.4", \
                            "3699.18, 4676.68, 6806.85, 11657.2, 21747.9", \
                            "4337.58, 5226.32, 7144.14, 11755.3, 21768.2");
                }
                cell_fall ("delay_5x5") {
                    values ("15858.8, 16600.8, 17717.7, 19483.5, 22554", \
                            "16908.1, 17647.4, 18760.2, 20521.4, 23593.2", \
                            "19063.1, 19796.5, 20908, 22663.9, 25724.5", \
                            "23421.6, 24153.2, 25265.5, 27027, 30091.2", \
                            "31877.7, 32644.3, 33791.4, 35584.1, 38660.1");
                }
                fall_transition ("delay_5x5") {
                    values ("2881.02, 3295.8, 4118.17, 5927.02, 9891.96", \
                            "2890.81, 3300.41, 4120.66, 5927.43, 9889.66", \
                            "2910.44, 3311.93, 4125.37, 5930.81, 9891.25", \
                            "2976.4, 3361.67, 4160.12, 5954.64, 9908.22", \
                            "3278.26, 3606.05, 4342.4, 6073.37, 9963.14");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("energy_5x5") {
                    values ("0.000367328, 0.000369139, 0.000371132, 0.000372698, 0.00037423", \
                            "0.000364874, 0.000366641, 0.000368663, 0.000370309, 0.000372956", \
                            "0.000361057, 0.000362733, 0.000364641, 0.000366547, 0.000369464", \
                            "0.000356558, 0.000358199, 0.000360017, 0.000362093, 0.000364905", \
                            "0.000351729, 0.000353436, 0.000354954, 0.000356335, 0.000355566");
                }
                fall_power ("energy_5x5") {
                    values ("0.000862855, 0.000866051, 0.000869673, 0.000873415, 0.000876911", \
                            "0.000861013, 0.000863899, 0.00086749, 0.000871133, 0.000874039", \
                            "0.000858364, 0.000861105, 0.000864286, 0.000867749, 0.000871825", \
                            "0.000855425, 0.000857781, 0.000860797, 0.0008641, 0.000866831", \
                            "0.000852463, 0.000854374, 0.00085727, 0.000860473, 0.000864174");
                }
            }
        }
    }
}
