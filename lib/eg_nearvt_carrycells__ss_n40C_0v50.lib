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
            capacitance : 0.00121503;
            rise_capacitance : 0.00121433;
            fall_capacitance : 0.00121573;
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
                    values ("3480.57, 4509.39, 6547.53, 10618.3, 18754.1", \
                            "4783.21, 5845.22, 7921.5, 11993.1, 20131.1", \
                            "7107.26, 8391.15, 10563.2, 14735.7, 22883.6", \
                            "11014.5, 12688.5, 15488.4, 19993.2, 28358", \
                            "17542.7, 19992.9, 23729.3, 29601.1, 38849.6");
                }
                rise_transition ("delay_5x5") {
                    values ("2755.92, 4218.83, 7161.56, 13082.4, 24942.4", \
                            "3002.9, 4378, 7237.81, 13113, 24942.3", \
                            "3733.16, 5000.24, 7688.73, 13293.4, 25018.5", \
                            "5166.58, 6581.79, 9089.15, 14343.1, 25428.8", \
                            "7959.87, 9465.35, 12280.7, 17336, 27671.9");
                }
                cell_fall ("delay_5x5") {
                    values ("3163.47, 3855.69, 5215.81, 7929.92, 13355.5", \
                            "4825.16, 5566.86, 6980.39, 9698.21, 15123.6", \
                            "7802.5, 8804.91, 10359, 13218.7, 18662", \
                            "12843.2, 14315.8, 16648.1, 19934.7, 25687.4", \
                            "21781.5, 23899.9, 27195.2, 32220.3, 39072.1");
                }
                fall_transition ("delay_5x5") {
                    values ("1922.46, 2906.3, 4904.29, 8948.35, 17057.3", \
                            "2238.58, 3115.09, 5013.5, 8988.97, 17059.7", \
                            "3107.79, 3910.35, 5594.58, 9247.53, 17163.2", \
                            "4559.26, 5703.32, 7322.47, 10596.9, 17740.7", \
                            "6815.89, 8264.14, 10783, 14199.3, 20624.6");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    values ("0.000296904, 0.000297698, 0.000298145, 0.000298406, 0.000298383", \
                            "0.000295248, 0.000296332, 0.000297105, 0.000297691, 0.000297733", \
                            "0.000293423, 0.000294592, 0.00029558, 0.000296451, 0.000296633", \
                            "0.000291483, 0.000292772, 0.000294075, 0.00029523, 0.000295282", \
                            "0.000289622, 0.000290876, 0.000292288, 0.000293444, 0.000294631");
                }
                fall_power ("energy_5x5") {
                    values ("-5.73176e-06, -4.53628e-06, -3.59148e-06, -2.83567e-06, -2.37154e-06", \
                            "-7.96959e-06, -6.32514e-06, -4.7511e-06, -3.59674e-06, -2.75876e-06", \
                            "-1.067e-05, -8.83055e-06, -6.78359e-06, -4.93466e-06, -3.66017e-06", \
                            "-1.33528e-05, -1.15398e-05, -9.35016e-06, -7.03324e-06, -5.02432e-06", \
                            "-1.58954e-05, -1.41697e-05, -1.20475e-05, -9.65383e-06, -7.28024e-06");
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
            capacitance : 0.0012611;
            rise_capacitance : 0.00126072;
            fall_capacitance : 0.00126148;
            max_transition : 24000;
        }
        pin ("B") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00122649;
            rise_capacitance : 0.00124583;
            fall_capacitance : 0.00120714;
            max_transition : 24000;
        }
        pin ("C") {
            direction : input;
            driver_waveform_rise : "eg_edge_rise";
            driver_waveform_fall : "eg_edge_fall";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00117724;
            rise_capacitance : 0.00119749;
            fall_capacitance : 0.001157;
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
                    values ("4286.07, 5306.82, 7345.44, 11417.4, 19554.7", \
                            "5610.38, 6662.29, 8719.98, 12792, 20931.1", \
                            "8118.15, 9261.03, 11385.1, 15540.8, 23683.2", \
                            "12325.6, 13829.6, 16445.3, 20816.8, 29166.8", \
                            "19466.3, 21538.9, 24956, 30614.1, 39673.2");
                }
                rise_transition ("delay_5x5") {
                    values ("3882.07, 5350.81, 8299.24, 14225.1, 26084.7", \
                            "4056.83, 5457.61, 8366.21, 14247.9, 26085.5", \
                            "4698.67, 6018.58, 8738.5, 14410.5, 26153.5", \
                            "6265.3, 7573.67, 10054.9, 15380.1, 26532.3", \
                            "9140.32, 10562.4, 13317.1, 18266.7, 28704");
                }
                cell_fall ("delay_5x5") {
                    values ("6981.98, 8970.47, 12937.7, 20860.9, 36695.3", \
                            "8211.56, 10200.9, 14169.6, 22094.4, 37931.1", \
                            "10691.5, 12695.8, 16661.6, 24579.2, 40412", \
                            "15453.3, 17630.8, 21663.4, 29603.3, 45405.4", \
                            "23894.7, 26515.5, 31269.6, 39608.9, 55497.3");
                }
                fall_transition ("delay_5x5") {
                    values ("6575.07, 9095.04, 14134.3, 24212, 44367.5", \
                            "6594.1, 9102.7, 14134.1, 24212.2, 44367.3", \
                            "6836.08, 9223.6, 14180.3, 24217.1, 44367.7", \
                            "7838.61, 10068.5, 14706.4, 24371.1, 44393.5", \
                            "9923.14, 12343.8, 16761.4, 25793, 44815.1");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    values ("0.000363832, 0.000364724, 0.00036522, 0.000365686, 0.000365763", \
                            "0.000361981, 0.000363039, 0.00036415, 0.000364926, 0.000365163", \
                            "0.000359346, 0.000360713, 0.000362149, 0.000363395, 0.000363962", \
                            "0.00035654, 0.000357867, 0.000359633, 0.000360934, 0.000362161", \
                            "0.000353942, 0.00035526, 0.000356915, 0.000358757, 0.000360109");
                }
                fall_power ("energy_5x5") {
                    values ("0.000165779, 0.000166486, 0.000167153, 0.000167791, 0.000168232", \
                            "0.000163761, 0.000164908, 0.000166093, 0.000167043, 0.000167824", \
                            "0.000161114, 0.000162474, 0.000164138, 0.000165691, 0.0001669", \
                            "0.000158252, 0.00015967, 0.000161525, 0.000163622, 0.000165451", \
                            "0.000155481, 0.000156822, 0.000158614, 0.00016093, 0.000163312");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("4531, 5564.77, 7622.4, 11717.4, 19882.1", \
                            "5867, 6927.13, 8996.89, 13092, 21258.8", \
                            "8420.63, 9540.62, 11674.1, 15843.8, 24010.1", \
                            "12741.8, 14217.3, 16783.2, 21135.4, 29500.2", \
                            "20098.5, 22084.4, 25419.6, 31015.6, 40022.2");
                }
                rise_transition ("delay_5x5") {
                    values ("4049.25, 5526.93, 8489.28, 14432.2, 26311.1", \
                            "4184.08, 5615.36, 8551.07, 14450.6, 26312.1", \
                            "4762.23, 6116.46, 8873.9, 14604.5, 26373.4", \
                            "6250.27, 7577.68, 10121.6, 15510.7, 26734.9", \
                            "8942.03, 10446.3, 13290, 18308.9, 28838.8");
                }
                cell_fall ("delay_5x5") {
                    values ("8194.5, 10176.3, 14137.2, 22054.5, 37885.2", \
                            "9658.91, 11642.7, 15605.8, 23524.2, 39356", \
                            "12561.1, 14565.6, 18531.9, 26451.9, 42285", \
                            "18142.2, 20244, 24320.3, 32299.3, 48138.9", \
                            "27964.9, 30658.8, 35415.1, 43751.6, 59805.8");
                }
                fall_transition ("delay_5x5") {
                    values ("6575.19, 9095.01, 14134.3, 24212.1, 44367.8", \
                            "6582.51, 9095.39, 14134.2, 24212.2, 44367.3", \
                            "6693.49, 9171.91, 14167.9, 24212.3, 44367.5", \
                            "7433.04, 9752.21, 14478.5, 24349.2, 44378.8", \
                            "9367.07, 11794.9, 16286.4, 25441.3, 44750.5");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    values ("0.000433552, 0.000438295, 0.000443266, 0.000448403, 0.000453517", \
                            "0.000432487, 0.00043714, 0.000442361, 0.000447793, 0.000452867", \
                            "0.000431106, 0.000435759, 0.000441035, 0.000446572, 0.000451716", \
                            "0.000429965, 0.000434243, 0.000439584, 0.000444891, 0.000450515", \
                            "0.000429753, 0.000433356, 0.000438177, 0.000443799, 0.000449363");
                }
                fall_power ("energy_5x5") {
                    values ("0.000168961, 0.000169324, 0.000169727, 0.00016994, 0.000169965", \
                            "0.000168125, 0.000168574, 0.000169012, 0.000169337, 0.000169657", \
                            "0.000167066, 0.000167589, 0.000168219, 0.000168866, 0.000169285", \
                            "0.000165948, 0.000166486, 0.00016718, 0.000168049, 0.000168759", \
                            "0.000164879, 0.000165375, 0.000166012, 0.000166932, 0.000167815");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("4672.63, 5720.16, 7797.29, 11918.5, 20113.4", \
                            "6017.53, 7087.71, 9172.66, 13292.3, 21487.5", \
                            "8600.19, 9714.47, 11861, 16046.6, 24241.2", \
                            "13003.8, 14465.2, 17004.4, 21352.5, 29735.1", \
                            "20504.6, 22445.9, 25735.7, 31294.8, 40271.9");
                }
                rise_transition ("delay_5x5") {
                    values ("4176.58, 5660.95, 8632.55, 14586.3, 26476", \
                            "4287.01, 5737.42, 8688.76, 14601, 26477", \
                            "4826.31, 6196.15, 8976.96, 14746.6, 26533.6", \
                            "6258.96, 7595.14, 10174.6, 15602.4, 26881.2", \
                            "8822.63, 10373.3, 13269.6, 18331.7, 28927.6");
                }
                cell_fall ("delay_5x5") {
                    values ("8776.62, 10759.9, 14717.5, 22628.4, 38458", \
                            "10401.8, 12386.4, 16346.9, 24264.6, 40097.4", \
                            "13497, 15490, 19457, 27374.3, 43203.1", \
                            "19305.9, 21369.1, 25425.5, 33382.1, 49215", \
                            "29671.7, 32233.2, 36761.8, 45013.3, 61029.9");
                }
                fall_transition ("delay_5x5") {
                    values ("6575.2, 9094.98, 14134.2, 24212.2, 44367.5", \
                            "6575.85, 9095.06, 14134.3, 24212.2, 44367.4", \
                            "6647.03, 9144.01, 14150.8, 24212.3, 44367.8", \
                            "7107.24, 9497.51, 14367.3, 24316.6, 44371.8", \
                            "8768.73, 11191.7, 15808.2, 25138.2, 44690.5");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("energy_5x5") {
                    values ("0.000487407, 0.00049645, 0.000506321, 0.000516708, 0.000527317", \
                            "0.000487207, 0.00049586, 0.000505696, 0.000516233, 0.000526517", \
                            "0.000487126, 0.000495549, 0.00050512, 0.000515317, 0.000525716", \
                            "0.000487985, 0.000495478, 0.000504739, 0.000514541, 0.000524815", \
                            "0.000490533, 0.000496656, 0.000504867, 0.000514539, 0.000524413");
                }
                fall_power ("energy_5x5") {
                    values ("0.000167085, 0.000167243, 0.000167207, 0.000167481, 0.00016775", \
                            "0.000166419, 0.000166879, 0.00016738, 0.000167677, 0.000167939", \
                            "0.000165468, 0.000165899, 0.000166437, 0.000166765, 0.000167364", \
                            "0.000164538, 0.000164984, 0.000165516, 0.000166139, 0.000166858", \
                            "0.00016362, 0.000164023, 0.000164522, 0.00016526, 0.000166165");
                }
            }
        }
    }
}
