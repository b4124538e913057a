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
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00129702;
            rise_capacitance : 0.00129795;
            fall_capacitance : 0.0012961;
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
                    values ("30.9052, 41.8085, 63.4303, 106.47, 192.288", \
                            "39.7889, 50.7252, 72.4336, 115.597, 201.459", \
                            "57.6459, 68.5819, 90.3407, 133.654, 219.894", \
                            "92.35, 104.4, 126.154, 169.55, 256.068", \
                            "144.605, 168.346, 197.8, 241.276, 327.951");
                }
                rise_transition ("delay_5x5") {
                    values ("27.3444, 43.1168, 74.6627, 137.754, 263.936", \
                            "27.3444, 43.1177, 74.6637, 137.751, 263.937", \
                            "28.5827, 43.1485, 74.6595, 137.752, 263.938", \
                            "41.1027, 50.0821, 75.8895, 137.753, 263.931", \
                            "80.8501, 83.9674, 95.9266, 142.638, 263.942");
                }
                cell_fall ("delay_5x5") {
                    values ("26.4688, 34.4953, 50.3316, 81.8025, 144.581", \
                            "36.6649, 44.7472, 60.7058, 92.2807, 154.897", \
                            "57.2122, 65.3103, 81.3468, 113.134, 176.188", \
                            "98.4366, 106.613, 122.672, 154.579, 217.994", \
                            "172.902, 187.277, 205.482, 237.437, 301.12");
                }
                fall_transition ("delay_5x5") {
                    values ("19.7164, 31.0542, 53.7294, 99.082, 189.772", \
                            "19.7152, 31.0552, 53.7281, 99.079, 189.788", \
                            "19.9487, 31.0553, 53.7298, 99.0832, 189.762", \
                            "25.6536, 33.4406, 53.8104, 99.0764, 189.775", \
                            "48.1371, 50.2399, 62.117, 99.95, 189.773");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    values ("0.000307334, 0.00030791, 0.000306873, 0.000301674, 0.000281872", \
                            "0.000304901, 0.000306502, 0.00030668, 0.000303572, 0.000292869", \
                            "0.000301885, 0.000304067, 0.00030545, 0.000304486, 0.000297013", \
                            "0.000299259, 0.00030134, 0.000303563, 0.000304314, 0.000299852", \
                            "0.000298581, 0.000299793, 0.000301566, 0.000303297, 0.000302429");
                }
                fall_power ("energy_5x5") {
                    values ("-1.28844e-05, -1.05089e-05, -8.68931e-06, -8.1445e-06, -6.85932e-06", \
                            "-1.76058e-05, -1.42993e-05, -1.12315e-05, -9.09743e-06, -8.1659e-06", \
                            "-2.30103e-05, -1.93454e-05, -1.52881e-05, -1.18097e-05, -9.56981e-06", \
                            "-2.78758e-05, -2.46456e-05, -2.0487e-05, -1.60675e-05, -1.24414e-05", \
                            "-3.09658e-05, -2.87838e-05, -2.55235e-05, -2.13584e-05, -1.69204e-05");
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
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00134962;
            rise_capacitance : 0.0013508;
            fall_capacitance : 0.00134843;
            max_transition : 240;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00132015;
            rise_capacitance : 0.00133511;
            fall_capacitance : 0.00130519;
            max_transition : 240;
        }
        pin ("C") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00127021;
            rise_capacitance : 0.00128802;
            fall_capacitance : 0.00125241;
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
                    values ("38.7436, 49.6239, 71.238, 114.278, 200.087", \
                            "47.6198, 58.545, 80.2484, 123.401, 209.263", \
                            "65.4094, 76.3604, 98.129, 141.441, 227.669", \
                            "101.129, 112.071, 133.866, 177.281, 263.793", \
                            "161.993, 180.376, 205.457, 248.898, 335.583");
                }
                rise_transition ("delay_5x5") {
                    values ("38.3076, 54.0723, 85.6052, 148.679, 274.82", \
                            "38.3071, 54.0721, 85.6057, 148.675, 274.815", \
                            "38.4606, 54.0712, 85.6042, 148.675, 274.816", \
                            "46.7636, 58.1092, 86.0221, 148.669, 274.824", \
                            "83.2586, 86.4382, 102.424, 152.121, 274.814");
                }
                cell_fall ("delay_5x5") {
                    values ("74.0797, 97.9243, 145.302, 239.642, 427.786", \
                            "81.9808, 105.944, 153.515, 248.108, 436.572", \
                            "98.3244, 122.357, 170.075, 264.949, 453.891", \
                            "131.935, 155.86, 203.567, 298.578, 487.901", \
                            "200.825, 224.26, 271.552, 366.334, 555.727");
                }
                fall_transition ("delay_5x5") {
                    values ("73.743, 103.777, 163.836, 283.94, 524.13", \
                            "73.7436, 103.778, 163.836, 283.939, 524.13", \
                            "73.7442, 103.779, 163.837, 283.94, 524.134", \
                            "73.6853, 103.776, 163.838, 283.942, 524.133", \
                            "82.4095, 107.448, 163.949, 283.939, 524.136");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    values ("0.000377142, 0.000377522, 0.000376563, 0.000371795, 0.000352744", \
                            "0.000374898, 0.000376374, 0.00037663, 0.000373792, 0.00036359", \
                            "0.000371216, 0.000373527, 0.000375193, 0.00037458, 0.000367433", \
                            "0.000367107, 0.000369603, 0.000372454, 0.000373891, 0.000369919", \
                            "0.000365064, 0.0003667, 0.000369221, 0.000371928, 0.000371891");
                }
                fall_power ("energy_5x5") {
                    values ("0.000154481, 0.000155848, 0.000156758, 0.00015626, 0.000155814", \
                            "0.000150058, 0.000152206, 0.000154256, 0.000155296, 0.00015462", \
                            "0.000144256, 0.000146926, 0.00014994, 0.000152328, 0.000152841", \
                            "0.000138188, 0.000140678, 0.000143992, 0.000147347, 0.000149311", \
                            "0.000133117, 0.000134868, 0.000137456, 0.000140648, 0.000143437");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("42.1136, 53.1614, 75.0148, 118.345, 204.461", \
                            "51.0039, 62.0856, 84.0195, 127.463, 213.618", \
                            "68.8133, 79.92, 101.917, 145.509, 232.046", \
                            "104.581, 115.661, 137.684, 181.378, 268.185", \
                            "169.187, 185.645, 209.323, 253.033, 340.015");
                }
                rise_transition ("delay_5x5") {
                    values ("40.8754, 56.7811, 88.5164, 151.852, 278.321", \
                            "40.8756, 56.7816, 88.5192, 151.855, 278.333", \
                            "40.8613, 56.7822, 88.518, 151.852, 278.329", \
                            "46.4578, 59.2403, 88.6287, 151.855, 278.314", \
                            "77.8316, 83.3822, 102.239, 154.364, 278.325");
                }
                cell_fall ("delay_5x5") {
                    values ("87.0287, 110.742, 157.979, 252.167, 440.139", \
                            "96.0387, 119.819, 167.19, 261.595, 449.971", \
                            "114.476, 138.311, 185.79, 280.444, 469.249", \
                            "151.831, 175.667, 223.191, 317.954, 507.02", \
                            "226.124, 249.952, 297.482, 392.307, 581.558");
                }
                fall_transition ("delay_5x5") {
                    values ("73.7432, 103.778, 163.835, 283.94, 524.132", \
                            "73.7437, 103.778, 163.836, 283.94, 524.129", \
                            "73.7443, 103.778, 163.836, 283.94, 524.135", \
                            "73.7465, 103.78, 163.837, 283.94, 524.133", \
                            "74.9649, 103.861, 163.84, 283.941, 524.135");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    values ("0.000467759, 0.000475066, 0.000480761, 0.000482325, 0.000469302", \
                            "0.000466081, 0.000474118, 0.000480763, 0.000484201, 0.000479899", \
                            "0.00046348, 0.000472022, 0.000479801, 0.00048519, 0.000484043", \
                            "0.000460562, 0.00046932, 0.000478009, 0.000485183, 0.000486931", \
                            "0.000459573, 0.00046745, 0.000475974, 0.000484298, 0.000489756");
                }
                fall_power ("energy_5x5") {
                    values ("0.000158557, 0.000159245, 0.00015958, 0.000158667, 0.000158482", \
                            "0.000156108, 0.000157129, 0.000158056, 0.000158358, 0.000157515", \
                            "0.000152796, 0.000154137, 0.000155601, 0.000156604, 0.000156055", \
                            "0.000148951, 0.000150158, 0.000151698, 0.000152988, 0.000153063", \
                            "0.000144661, 0.000145639, 0.000146891, 0.000148291, 0.000148975");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    values ("43.9387, 55.196, 77.339, 121.02, 207.516", \
                            "52.8319, 64.1176, 86.3364, 130.133, 216.684", \
                            "70.6749, 81.9747, 104.247, 148.189, 235.122", \
                            "106.608, 117.8, 140.049, 184.083, 271.287", \
                            "173.391, 188.823, 211.861, 255.78, 343.149");
                }
                rise_transition ("delay_5x5") {
                    values ("42.7792, 58.771, 90.6261, 154.126, 280.809", \
                            "42.7721, 58.7696, 90.627, 154.129, 280.808", \
                            "42.6425, 58.7308, 90.6243, 154.125, 280.81", \
                            "46.6051, 60.1958, 90.5245, 154.123, 280.809", \
                            "74.3129, 81.3701, 102.04, 155.905, 280.808");
                }
                cell_fall ("delay_5x5") {
                    values ("92.0175, 115.69, 162.849, 257.039, 445.308", \
                            "102.174, 125.939, 173.295, 267.699, 455.894", \
                            "122.539, 146.35, 193.786, 288.296, 476.776", \
                            "162.306, 186.121, 233.629, 328.393, 517.485", \
                            "239.095, 262.883, 310.371, 405.167, 594.421");
                }
                fall_transition ("delay_5x5") {
                    values ("73.7431, 103.778, 163.836, 283.939, 524.135", \
                            "73.7436, 103.778, 163.835, 283.941, 524.132", \
                            "73.7446, 103.779, 163.837, 283.939, 524.135", \
                            "73.7463, 103.78, 163.838, 283.941, 524.134", \
                            "73.7643, 103.783, 163.84, 283.941, 524.131");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("energy_5x5") {
                    values ("0.000535731, 0.000551434, 0.000565102, 0.000574186, 0.000568175", \
                            "0.000534508, 0.000550676, 0.000565073, 0.000575993, 0.000578722", \
                            "0.000533062, 0.00054944, 0.000564592, 0.000577237, 0.000583166", \
                            "0.000531754, 0.000547993, 0.000563835, 0.0005779, 0.000586554", \
                            "0.00053266, 0.000547604, 0.000563111, 0.000578121, 0.00059013");
                }
                fall_power ("energy_5x5") {
                    values ("0.000156689, 0.000157316, 0.000157597, 0.000156767, 0.000156198", \
                            "0.00015441, 0.000155345, 0.000156166, 0.000156247, 0.000155373", \
                            "0.00015127, 0.000152456, 0.000153679, 0.000154348, 0.000154185", \
                            "0.000147665, 0.000148778, 0.000150263, 0.000151505, 0.000151621", \
                            "0.000143505, 0.000144344, 0.000145497, 0.000146725, 0.000147174");
                }
            }
        }
    }
}
