/* agate_tt_025C_0v50.lib, written by agate.characterizer.characterize from
   the netlists that signoff extract writes. Rebuild it with make liberty;
   never edit it.

   Corner tt_025C_0v50: process tt, 0.5 V, 25 C,
   the combined sky130 models, ngspice 45 in HSPICE mode.

   Each input is a straight ramp from rail to rail whose 20% to 80%
   time is the table's input transition. Delays run from the input's 50%
   crossing to the output's, and transitions are the output's 20% to 80%
   time. Loads are capacitors to ground, beyond the cell's own output net.
   A delay or transition entry is that of the slowest side state that
   passes the edge.

   Internal energy is what the VPWR and VPB supplies deliver during the
   edge, less the leakage of the states before and after it, and less
   C V^2 of the load on a rising output. The load's own C V^2 is therefore
   left to the switching power of the net. A falling output can show a
   small negative entry where input coupling returns charge to VPWR.

   Pin capacitance is the charge that the input's source delivers over
   the whole edge, divided by VDD, at the grid's first slew and load. It
   is the mean over every state of the other inputs, those that switch
   the output and those that hold it.
   Leakage is VDD times the supply current at each static input state,
   and cell_leakage_power is the mean over the states.

   max_capacitance is the load at which the slowest output transition
   over the input transition grid reaches the grid's last point, held
   within the load grid. The Verilog models' delays are the entries at
   90 ns and 6 fF here. */
library (agate_tt_025C_0v50) {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_voltage : 0.5;
    nom_temperature : 25;
    operating_conditions (tt_025C_0v50) {
        process : 1;
        voltage : 0.5;
        temperature : 25;
    }
    default_operating_conditions : tt_025C_0v50;
    voltage_map (VPWR, 0.5);
    voltage_map (VGND, 0);
    voltage_map (VPB, 0.5);
    voltage_map (VNB, 0);
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 810;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_cell_leakage_power : 0;
    default_leakage_power_density : 0;
    default_fanout_load : 1;

    lu_table_template (delay_1_3_6_16_48ff) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 30, 90, 270, 810");
        index_2 ("0.001, 0.003, 0.006, 0.016, 0.048");
    }

    power_lut_template (energy_1_3_6_16_48ff) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 30, 90, 270, 810");
        index_2 ("0.001, 0.003, 0.006, 0.016, 0.048");
    }

    lu_table_template (delay_3_6_24_64_192ff) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 30, 90, 270, 810");
        index_2 ("0.003, 0.006, 0.024, 0.064, 0.192");
    }

    power_lut_template (energy_3_6_24_64_192ff) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 30, 90, 270, 810");
        index_2 ("0.003, 0.006, 0.024, 0.064, 0.192");
    }

    cell (agate_inv_1) {
        area : 3.2844;
        cell_leakage_power : 0.00208687;
        leakage_power () {
            when : "!A";
            value : 0.000113906;
        }
        leakage_power () {
            when : "A";
            value : 0.00405983;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin (VPB) {
            pg_type : nwell;
            voltage_name : VPWR;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            voltage_name : VGND;
        }
        pin (A) {
            direction : input;
            capacitance : 0.00147807;
            rise_capacitance : 0.00147797;
            fall_capacitance : 0.00147817;
            max_transition : 810;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            max_capacitance : 0.048;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_1_3_6_16_48ff) {
                    values ( \
                        "24.6479, 39.6504, 62.0154, 136.389, 374.068", \
                        "36.5199, 51.5536, 73.9534, 148.397, 386.265", \
                        "72.1235, 87.3827, 109.792, 184.297, 422.348", \
                        "145.148, 183.882, 216.938, 292.025, 530.169", \
                        "238.899, 346.6, 442.148, 603.081, 853.615" \
                    );
                }
                rise_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "23.4253, 45.6364, 78.9538, 190.018, 545.425", \
                        "23.4251, 45.6381, 78.9541, 190.018, 545.422", \
                        "31.8173, 47.7872, 78.955, 190.017, 545.422", \
                        "91.1529, 96.5514, 107.184, 192.547, 545.425", \
                        "253.51, 277.924, 292.422, 311.321, 557.219" \
                    );
                }
                cell_fall (delay_1_3_6_16_48ff) {
                    values ( \
                        "22.4517, 34.865, 53.3176, 114.595, 310.333", \
                        "35.9682, 48.4695, 67.0031, 128.413, 324.315", \
                        "77.1178, 89.5918, 108.171, 169.717, 365.947", \
                        "188.059, 211.623, 232.267, 293.786, 490.191", \
                        "442.182, 510.286, 568.993, 666.51, 863.077" \
                    );
                }
                fall_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "18.4625, 35.9055, 62.069, 149.282, 428.363", \
                        "18.4627, 35.9053, 62.0694, 149.283, 428.361", \
                        "20.9887, 36.0309, 62.0691, 149.282, 428.362", \
                        "53.4428, 56.8927, 71.0538, 149.281, 428.358", \
                        "157.827, 166.683, 171.931, 194.881, 428.451" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000353946, 0.00035547, 0.000355934, 0.000355482, 0.000350479", \
                        "0.000349838, 0.000352913, 0.000354437, 0.000355584, 0.000353861", \
                        "0.000344841, 0.000348466, 0.000351115, 0.000354022, 0.000354359", \
                        "0.00034379, 0.00034549, 0.000347439, 0.000350992, 0.000353703", \
                        "0.000359512, 0.000355742, 0.000353481, 0.000351949, 0.000352886" \
                    );
                }
                fall_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "-1.23847e-05, -9.31723e-06, -7.87492e-06, -7.08419e-06, -8.51319e-06", \
                        "-2.03999e-05, -1.49241e-05, -1.15598e-05, -8.61415e-06, -7.53825e-06", \
                        "-2.96601e-05, -2.39471e-05, -1.9235e-05, -1.31818e-05, -9.84737e-06", \
                        "-3.53727e-05, -3.20578e-05, -2.84816e-05, -2.17237e-05, -1.50849e-05", \
                        "-2.83523e-05, -3.08168e-05, -3.14956e-05, -2.98639e-05, -2.46291e-05" \
                    );
                }
            }
        }
    }

    cell (agate_inv_4) {
        area : 5.474;
        cell_leakage_power : 0.00834669;
        leakage_power () {
            when : "!A";
            value : 0.000454985;
        }
        leakage_power () {
            when : "A";
            value : 0.0162384;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin (VPB) {
            pg_type : nwell;
            voltage_name : VPWR;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            voltage_name : VGND;
        }
        pin (A) {
            direction : input;
            capacitance : 0.00523154;
            rise_capacitance : 0.0052314;
            fall_capacitance : 0.00523168;
            max_transition : 810;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            max_capacitance : 0.192;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_3_6_24_64_192ff) {
                    values ( \
                        "19.4342, 25.1195, 58.6048, 132.582, 370.669", \
                        "31.3161, 37.0068, 70.6484, 144.865, 381.305", \
                        "64.8509, 72.693, 106.519, 180.925, 418.279", \
                        "123.663, 146.946, 213.077, 288.737, 526.616", \
                        "182.102, 244, 430.977, 598.261, 850.215" \
                    );
                }
                rise_transition (delay_3_6_24_64_192ff) {
                    values ( \
                        "15.9288, 24.2592, 74.2374, 185.29, 540.677", \
                        "16.0157, 24.2591, 74.235, 185.294, 540.675", \
                        "28.9364, 32.3777, 74.2757, 185.281, 540.678", \
                        "87.3676, 91.7096, 105.041, 188.341, 540.69", \
                        "236.295, 255.17, 291.265, 310.164, 553.096" \
                    );
                }
                cell_fall (delay_3_6_24_64_192ff) {
                    values ( \
                        "18.0624, 22.7801, 50.3562, 111.121, 307.473", \
                        "31.5688, 36.3265, 64.1868, 125.298, 319.29", \
                        "72.5005, 77.4887, 105.409, 166.796, 362.133", \
                        "174.696, 189.057, 229.532, 291.007, 486.964", \
                        "404.541, 445.181, 562.071, 663.492, 860.164" \
                    );
                }
                fall_transition (delay_3_6_24_64_192ff) {
                    values ( \
                        "12.5826, 19.1244, 58.366, 145.591, 424.705", \
                        "12.5831, 19.1241, 58.3762, 145.587, 424.67", \
                        "17.4811, 21.5541, 58.3739, 145.593, 424.685", \
                        "51.9702, 53.889, 68.6644, 145.601, 424.66", \
                        "151.76, 158.938, 171.718, 193.175, 424.985" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_3_6_24_64_192ff) {
                    values ( \
                        "0.00115268, 0.00115789, 0.001156, 0.00117651, 0.00118767", \
                        "0.00113399, 0.00114296, 0.00115718, 0.00115724, 0.00117385", \
                        "0.00111577, 0.00112424, 0.00114532, 0.00114844, 0.00113994", \
                        "0.00111778, 0.00112027, 0.0011323, 0.00114366, 0.00113172", \
                        "0.00119337, 0.00118256, 0.00115963, 0.00115114, 0.0011461" \
                    );
                }
                fall_power (energy_3_6_24_64_192ff) {
                    values ( \
                        "-0.000236755, -0.000226038, -0.000211549, -0.000213219, -0.000226343", \
                        "-0.000271597, -0.000256125, -0.000225025, -0.000213556, -0.000216881", \
                        "-0.000304803, -0.000292182, -0.000255119, -0.000230821, -0.000218424", \
                        "-0.000320101, -0.000314414, -0.0002904, -0.000263838, -0.000238162", \
                        "-0.000277711, -0.000286906, -0.000299826, -0.000294509, -0.000274911" \
                    );
                }
            }
        }
    }

    cell (agate_nand3_1) {
        area : 5.474;
        cell_leakage_power : 0.000167289;
        leakage_power () {
            when : "!A & !B & !C";
            value : 2.92572e-05;
        }
        leakage_power () {
            when : "!A & !B & C";
            value : 4.84081e-05;
        }
        leakage_power () {
            when : "!A & B & !C";
            value : 4.85038e-05;
        }
        leakage_power () {
            when : "!A & B & C";
            value : 0.000140041;
        }
        leakage_power () {
            when : "A & !B & !C";
            value : 4.7132e-05;
        }
        leakage_power () {
            when : "A & !B & C";
            value : 0.000124147;
        }
        leakage_power () {
            when : "A & B & !C";
            value : 0.000120796;
        }
        leakage_power () {
            when : "A & B & C";
            value : 0.00078003;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin (VPB) {
            pg_type : nwell;
            voltage_name : VPWR;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            voltage_name : VGND;
        }
        pin (A) {
            direction : input;
            capacitance : 0.00132241;
            rise_capacitance : 0.00131953;
            fall_capacitance : 0.00132528;
            max_transition : 810;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (B) {
            direction : input;
            capacitance : 0.00133393;
            rise_capacitance : 0.00134215;
            fall_capacitance : 0.0013257;
            max_transition : 810;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (C) {
            direction : input;
            capacitance : 0.001329;
            rise_capacitance : 0.00134624;
            fall_capacitance : 0.00131175;
            max_transition : 810;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B&C)";
            max_capacitance : 0.0203678;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_1_3_6_16_48ff) {
                    values ( \
                        "98.2734, 150.174, 227.678, 485.484, 1309.72", \
                        "109.797, 161.985, 239.684, 497.719, 1322.23", \
                        "145.007, 197.45, 275.449, 533.904, 1358.83", \
                        "253.441, 305.647, 383.669, 642.566, 1468.06", \
                        "544.039, 628.187, 711.71, 970.152, 1796.08" \
                    );
                }
                rise_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "107.774, 178.167, 283.756, 635.719, 1762", \
                        "107.773, 178.166, 283.755, 635.719, 1762", \
                        "107.769, 178.164, 283.754, 635.718, 1762", \
                        "113.71, 178.201, 283.75, 635.716, 1762", \
                        "244.058, 262.575, 323.179, 635.711, 1762" \
                    );
                }
                cell_fall (delay_1_3_6_16_48ff) {
                    values ( \
                        "71.8447, 108.321, 162.893, 344.569, 925.491", \
                        "82.5757, 119.227, 173.917, 355.743, 936.993", \
                        "115.787, 152.647, 207.525, 389.596, 971.082", \
                        "218.326, 254.68, 309.331, 491.414, 1073.08", \
                        "477.352, 544.345, 616.61, 799.828, 1379.95" \
                    );
                }
                fall_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "71.4267, 117.587, 186.818, 417.576, 1155.98", \
                        "71.428, 117.588, 186.818, 417.577, 1155.98", \
                        "71.4256, 117.59, 186.82, 417.577, 1155.98", \
                        "83.1769, 121.214, 186.871, 417.577, 1155.99", \
                        "186.364, 209.36, 243.683, 426.827, 1155.99" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_1_3_6_16_48ff) {
                    values ( \
                        "109.685, 162.231, 240.397, 499.367, 1324.91", \
                        "121.37, 174.078, 252.362, 511.491, 1337.28", \
                        "156.924, 209.84, 288.33, 547.74, 1373.87", \
                        "265.514, 318.375, 396.951, 656.699, 1483.22", \
                        "569.73, 644.738, 725.22, 984.709, 1811.58" \
                    );
                }
                rise_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "116.559, 187.732, 294.088, 647.473, 1775.65", \
                        "116.557, 187.732, 294.089, 647.473, 1775.65", \
                        "116.552, 187.73, 294.089, 647.473, 1775.65", \
                        "119.065, 187.729, 294.091, 647.475, 1775.65", \
                        "230.709, 257.765, 326.298, 647.484, 1775.65" \
                    );
                }
                cell_fall (delay_1_3_6_16_48ff) {
                    values ( \
                        "83.0453, 119.435, 173.958, 355.58, 936.419", \
                        "95.1914, 131.664, 186.244, 367.959, 949.134", \
                        "132.476, 169.073, 223.759, 405.613, 986.964", \
                        "243.846, 280.547, 335.358, 517.452, 1099.02", \
                        "543.896, 602.233, 667.313, 850.504, 1432.73" \
                    );
                }
                fall_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "71.4268, 117.587, 186.818, 417.576, 1155.98", \
                        "71.428, 117.588, 186.818, 417.577, 1155.98", \
                        "71.4312, 117.59, 186.819, 417.577, 1155.98", \
                        "73.979, 117.72, 186.824, 417.577, 1155.98", \
                        "141.426, 170.971, 216.531, 419.191, 1155.98" \
                    );
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_1_3_6_16_48ff) {
                    values ( \
                        "117.551, 170.997, 250.049, 510.589, 1338.05", \
                        "129.316, 182.837, 261.947, 522.593, 1350.28", \
                        "165.181, 218.837, 298.067, 558.887, 1386.85", \
                        "274.027, 327.699, 407.041, 668.096, 1496.3", \
                        "586.818, 656.394, 735.647, 996.46, 1824.94" \
                    );
                }
                rise_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "122.63, 194.358, 301.275, 655.771, 1785.63", \
                        "122.628, 194.358, 301.276, 655.771, 1785.63", \
                        "122.622, 194.359, 301.277, 655.772, 1785.63", \
                        "123.217, 194.32, 301.28, 655.774, 1785.63", \
                        "218.931, 252.65, 327.253, 655.781, 1785.64" \
                    );
                }
                cell_fall (delay_1_3_6_16_48ff) {
                    values ( \
                        "87.2642, 123.641, 178.15, 359.731, 940.584", \
                        "100.956, 137.407, 191.973, 373.675, 954.794", \
                        "141.497, 178.056, 232.715, 414.541, 995.889", \
                        "256.767, 293.376, 348.123, 530.137, 1111.66", \
                        "569.82, 621.222, 681.802, 864.402, 1446.42" \
                    );
                }
                fall_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "71.4269, 117.587, 186.818, 417.577, 1155.98", \
                        "71.4279, 117.588, 186.818, 417.576, 1155.98", \
                        "71.4311, 117.59, 186.82, 417.576, 1155.98", \
                        "71.6713, 117.596, 186.824, 417.577, 1155.98", \
                        "118.511, 152.818, 205.862, 417.984, 1155.98" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000442994, 0.000444303, 0.000444991, 0.000445599, 0.000445266", \
                        "0.000439091, 0.000442136, 0.000443888, 0.000445647, 0.000445659", \
                        "0.000431024, 0.000435819, 0.000439491, 0.000443555, 0.000445537", \
                        "0.000422604, 0.000426784, 0.000430956, 0.00043783, 0.000443172", \
                        "0.000419328, 0.000421363, 0.000423825, 0.000429434, 0.000437425" \
                    );
                }
                fall_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000155834, 0.00015659, 0.000157004, 0.000157033, 0.000155652", \
                        "0.000152481, 0.00015442, 0.000155692, 0.000156678, 0.000157162", \
                        "0.000145513, 0.000149314, 0.00015199, 0.000154857, 0.000156245", \
                        "0.000136443, 0.000140824, 0.000144773, 0.000150378, 0.000154209", \
                        "0.000131757, 0.000134052, 0.000136833, 0.00014273, 0.00014946" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000517173, 0.000523516, 0.000528832, 0.000537351, 0.000546588", \
                        "0.000514671, 0.000521779, 0.000527626, 0.000536829, 0.000546281", \
                        "0.000509766, 0.000517779, 0.00052473, 0.000535244, 0.000546111", \
                        "0.000505061, 0.000512308, 0.00051946, 0.000531603, 0.0005446", \
                        "0.000507209, 0.000511306, 0.000516233, 0.000526781, 0.000541168" \
                    );
                }
                fall_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000157918, 0.000158271, 0.000158466, 0.00015833, 0.000156913", \
                        "0.000156268, 0.000157167, 0.00015782, 0.000158231, 0.000158476", \
                        "0.000152753, 0.000154586, 0.000155878, 0.000157246, 0.000157767", \
                        "0.000147837, 0.000150049, 0.000152012, 0.000154822, 0.000156639", \
                        "0.00014359, 0.000145213, 0.000146981, 0.000150241, 0.000153749" \
                    );
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000573484, 0.000586627, 0.00059782, 0.000615881, 0.000636353", \
                        "0.000571917, 0.000585096, 0.000596373, 0.000614744, 0.000635246", \
                        "0.000569978, 0.000583046, 0.000594668, 0.000613564, 0.000635027", \
                        "0.000569473, 0.000581146, 0.000592424, 0.00061173, 0.000634267", \
                        "0.000578404, 0.000585077, 0.00059317, 0.000610116, 0.000632788" \
                    );
                }
                fall_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000155578, 0.000155882, 0.000156046, 0.000155877, 0.000154356", \
                        "0.000154112, 0.000154934, 0.000155489, 0.000155824, 0.000155921", \
                        "0.000151064, 0.000152626, 0.00015376, 0.00015497, 0.000155446", \
                        "0.000146768, 0.00014867, 0.000150352, 0.000152803, 0.000154359", \
                        "0.000142957, 0.00014435, 0.000145908, 0.000148704, 0.000151707" \
                    );
                }
            }
        }
    }

    cell (agate_nor3_1) {
        area : 4.3792;
        cell_leakage_power : 0.0016407;
        leakage_power () {
            when : "!A & !B & !C";
            value : 0.000341392;
        }
        leakage_power () {
            when : "!A & !B & C";
            value : 0.00405616;
        }
        leakage_power () {
            when : "!A & B & !C";
            value : 0.00287049;
        }
        leakage_power () {
            when : "!A & B & C";
            value : 0.000907795;
        }
        leakage_power () {
            when : "A & !B & !C";
            value : 0.00269301;
        }
        leakage_power () {
            when : "A & !B & C";
            value : 0.000907905;
        }
        leakage_power () {
            when : "A & B & !C";
            value : 0.00084689;
        }
        leakage_power () {
            when : "A & B & C";
            value : 0.000501925;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin (VPB) {
            pg_type : nwell;
            voltage_name : VPWR;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            voltage_name : VGND;
        }
        pin (A) {
            direction : input;
            capacitance : 0.00126335;
            rise_capacitance : 0.00125854;
            fall_capacitance : 0.00126817;
            max_transition : 810;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (B) {
            direction : input;
            capacitance : 0.00133474;
            rise_capacitance : 0.00133405;
            fall_capacitance : 0.00133544;
            max_transition : 810;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (C) {
            direction : input;
            capacitance : 0.001288;
            rise_capacitance : 0.00129472;
            fall_capacitance : 0.00128128;
            max_transition : 810;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (Y) {
            direction : output;
            function : "!(A|B|C)";
            max_capacitance : 0.0235485;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_1_3_6_16_48ff) {
                    values ( \
                        "110.726, 159.104, 231.515, 472.642, 1243.91", \
                        "122.309, 170.836, 243.356, 484.636, 1256.14", \
                        "155.953, 204.604, 277.266, 518.768, 1290.53", \
                        "247.076, 295.787, 368.533, 610.287, 1382.35", \
                        "450.791, 533.737, 626.61, 873.113, 1646.25" \
                    );
                }
                rise_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "88.9935, 150.907, 243.766, 553.27, 1543.65", \
                        "88.9933, 150.907, 243.766, 553.27, 1543.65", \
                        "88.9928, 150.907, 243.765, 553.27, 1543.65", \
                        "92.3027, 151.186, 243.765, 553.27, 1543.65", \
                        "188.07, 232.754, 294.279, 559.676, 1543.65" \
                    );
                }
                cell_fall (delay_1_3_6_16_48ff) {
                    values ( \
                        "30.8629, 43.9424, 63.0567, 125.453, 322.408", \
                        "44.5274, 57.6376, 76.7848, 139.265, 336.362", \
                        "85.8604, 98.8897, 118.061, 180.633, 378.012", \
                        "207.802, 223.603, 242.349, 304.801, 502.326", \
                        "505.183, 549.397, 594.122, 678.136, 875.276" \
                    );
                }
                fall_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "28.9452, 46.7318, 73.2355, 161.116, 441.19", \
                        "28.8779, 46.7126, 73.2282, 161.117, 441.191", \
                        "28.5212, 46.4967, 73.1777, 161.116, 441.192", \
                        "48.1274, 57.2791, 77.1237, 161.06, 441.19", \
                        "142.359, 154.138, 162.75, 197.259, 441.166" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_1_3_6_16_48ff) {
                    values ( \
                        "103.241, 151.668, 224.109, 465.28, 1236.58", \
                        "112.67, 161.285, 233.859, 475.193, 1246.78", \
                        "142.41, 191.18, 263.927, 505.533, 1277.36", \
                        "230.966, 280.023, 352.975, 594.965, 1367.2", \
                        "413.62, 509.784, 611.012, 860.784, 1634.43" \
                    );
                }
                rise_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "88.9933, 150.907, 243.766, 553.27, 1543.65", \
                        "88.9932, 150.907, 243.766, 553.27, 1543.65", \
                        "88.9932, 150.907, 243.765, 553.27, 1543.65", \
                        "99.2945, 153.391, 243.771, 553.269, 1543.65", \
                        "226.386, 264.389, 315.55, 563.582, 1543.65" \
                    );
                }
                cell_fall (delay_1_3_6_16_48ff) {
                    values ( \
                        "30.1285, 42.808, 61.5376, 123.277, 319.484", \
                        "43.7323, 56.4826, 75.2705, 137.117, 333.473", \
                        "84.82, 97.6086, 116.476, 178.455, 375.121", \
                        "204.868, 221.693, 240.499, 302.53, 499.392", \
                        "492.957, 541.153, 588.599, 675.51, 872.238" \
                    );
                }
                fall_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "27.0721, 44.7245, 71.1044, 158.73, 438.358", \
                        "27.0693, 44.7242, 71.1038, 158.73, 438.358", \
                        "27.2077, 44.6915, 71.103, 158.731, 438.358", \
                        "50.0088, 57.6072, 76.2209, 158.729, 438.357", \
                        "150.236, 159.894, 166.749, 197.532, 438.355" \
                    );
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_1_3_6_16_48ff) {
                    values ( \
                        "84.2353, 132.753, 205.244, 446.46, 1217.8", \
                        "91.709, 140.468, 213.13, 454.552, 1226.18", \
                        "115.571, 164.26, 237.006, 478.656, 1250.53", \
                        "190.032, 239.819, 311.14, 551.68, 1323.26", \
                        "315.382, 419.627, 528.796, 779.206, 1544.37" \
                    );
                }
                rise_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "88.9928, 150.907, 243.766, 553.27, 1543.65", \
                        "88.991, 150.907, 243.766, 553.27, 1543.65", \
                        "88.6057, 150.902, 243.765, 553.27, 1543.65", \
                        "120.158, 163.781, 246.076, 553.27, 1543.65", \
                        "287.463, 324.057, 366.971, 583.514, 1543.65" \
                    );
                }
                cell_fall (delay_1_3_6_16_48ff) {
                    values ( \
                        "27.423, 39.8066, 58.253, 119.531, 315.275", \
                        "40.986, 53.4714, 71.9979, 133.402, 329.303", \
                        "82.0014, 94.5417, 113.162, 174.728, 370.958", \
                        "198.73, 217.85, 237.097, 298.743, 495.206", \
                        "472.191, 527.883, 579.98, 671.534, 868.007" \
                    );
                }
                fall_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "24.7885, 42.231, 68.395, 155.604, 434.679", \
                        "24.7883, 42.231, 68.395, 155.605, 434.681", \
                        "25.758, 42.2313, 68.3952, 155.605, 434.68", \
                        "54.0751, 58.845, 75.2749, 155.605, 434.678", \
                        "161.551, 167.678, 172.003, 197.79, 434.696" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000597198, 0.000598056, 0.000598439, 0.000598787, 0.000598604", \
                        "0.000594822, 0.000596426, 0.000597279, 0.000598126, 0.000597483", \
                        "0.000591021, 0.00059319, 0.000594893, 0.000596885, 0.000597972", \
                        "0.000586893, 0.000588997, 0.000590909, 0.000594017, 0.000596239", \
                        "0.000584333, 0.000585927, 0.00058744, 0.000590148, 0.000593389" \
                    );
                }
                fall_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000145439, 0.000158404, 0.000169297, 0.00018527, 0.000199343", \
                        "0.000141901, 0.000155481, 0.000166847, 0.000183643, 0.000199792", \
                        "0.000135978, 0.000150342, 0.000162603, 0.000180963, 0.000197929", \
                        "0.000131759, 0.000144322, 0.000156304, 0.000175981, 0.000195041", \
                        "0.000142947, 0.000148709, 0.000155797, 0.000170758, 0.000189629" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000574532, 0.000575516, 0.000575999, 0.000576551, 0.000577303", \
                        "0.000571491, 0.000573455, 0.000574553, 0.000575701, 0.000576132", \
                        "0.000566599, 0.000569357, 0.00057149, 0.000573963, 0.000574869", \
                        "0.00056136, 0.000564054, 0.000566511, 0.000570409, 0.000573331", \
                        "0.000559674, 0.000561168, 0.000562781, 0.000565969, 0.000569965" \
                    );
                }
                fall_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "8.39911e-05, 9.02149e-05, 9.51453e-05, 0.000101862, 0.000106144", \
                        "7.86797e-05, 8.65325e-05, 9.27185e-05, 0.000100888, 0.000107449", \
                        "6.85828e-05, 7.82226e-05, 8.62781e-05, 9.73406e-05, 0.000105651", \
                        "5.96009e-05, 6.77287e-05, 7.58782e-05, 8.94682e-05, 0.000101497", \
                        "6.46042e-05, 6.7146e-05, 7.0865e-05, 8.00401e-05, 9.30075e-05" \
                    );
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000536445, 0.000537589, 0.000538127, 0.000538449, 0.000537301", \
                        "0.000532535, 0.000534979, 0.000536392, 0.00053772, 0.000537176", \
                        "0.000526791, 0.000530099, 0.000532677, 0.00053574, 0.000537152", \
                        "0.000523792, 0.00052584, 0.000528053, 0.000532021, 0.000535378", \
                        "0.000535914, 0.000533588, 0.000532186, 0.000531668, 0.000533505" \
                    );
                }
                fall_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "2.76536e-06, 5.0686e-06, 6.25099e-06, 6.98814e-06, 5.81814e-06", \
                        "-4.01002e-06, 9.44646e-07, 4.0171e-06, 6.7762e-06, 7.75979e-06", \
                        "-1.63465e-05, -9.37782e-06, -3.82342e-06, 2.76472e-06, 6.12501e-06", \
                        "-2.67915e-05, -2.2051e-05, -1.67138e-05, -7.1297e-06, 9.67621e-07", \
                        "-2.40886e-05, -2.48648e-05, -2.41916e-05, -1.96531e-05, -1.02733e-05" \
                    );
                }
            }
        }
    }

    cell (agate_tap_1) {
        area : 1.0948;
        dont_use : true;
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
    }

    cell (agate_fill_1) {
        area : 1.0948;
        dont_use : true;
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin (VPB) {
            pg_type : nwell;
            voltage_name : VPWR;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            voltage_name : VGND;
        }
    }

    cell (agate_fill_2) {
        area : 2.1896;
        dont_use : true;
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin (VPB) {
            pg_type : nwell;
            voltage_name : VPWR;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            voltage_name : VGND;
        }
    }

    cell (agate_fill_4) {
        area : 4.3792;
        dont_use : true;
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin (VPB) {
            pg_type : nwell;
            voltage_name : VPWR;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            voltage_name : VGND;
        }
    }
}
