/* agate_tt_025C_0v50.lib, written by agate.characterize from the netlists
   that signoff extract writes. Rebuild it with make liberty; never edit it.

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
   the whole edge, divided by VDD, the greatest over the pin's arcs.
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

    lu_table_template (delay_48ff) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 30, 90, 270, 810");
        index_2 ("0.001, 0.003, 0.006, 0.016, 0.048");
    }

    power_lut_template (energy_48ff) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 30, 90, 270, 810");
        index_2 ("0.001, 0.003, 0.006, 0.016, 0.048");
    }

    lu_table_template (delay_192ff) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 30, 90, 270, 810");
        index_2 ("0.003, 0.006, 0.024, 0.064, 0.192");
    }

    power_lut_template (energy_192ff) {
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
            capacitance : 0.00148952;
            rise_capacitance : 0.00149001;
            fall_capacitance : 0.00148903;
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
                cell_rise (delay_48ff) {
                    values ( \
                        "24.6479, 39.6506, 62.0159, 136.388, 374.065", \
                        "36.5199, 51.5535, 73.9539, 148.396, 386.261", \
                        "72.1224, 87.381, 109.792, 184.296, 422.344", \
                        "145.143, 183.877, 216.931, 292.012, 530.166", \
                        "238.884, 346.589, 442.138, 603.065, 853.539" \
                    );
                }
                rise_transition (delay_48ff) {
                    values ( \
                        "23.4253, 45.6382, 78.9571, 190.021, 545.427", \
                        "23.4251, 45.6381, 78.9572, 190.021, 545.423", \
                        "31.819, 47.7885, 78.9575, 190.02, 545.424", \
                        "91.167, 96.561, 107.192, 192.556, 545.426", \
                        "253.559, 277.955, 292.442, 311.338, 557.227" \
                    );
                }
                cell_fall (delay_48ff) {
                    values ( \
                        "22.4517, 34.865, 53.3175, 114.593, 310.329", \
                        "35.9682, 48.4695, 67.0031, 128.412, 324.311", \
                        "77.1168, 89.5911, 108.171, 169.715, 365.943", \
                        "188.05, 211.615, 232.256, 293.782, 490.187", \
                        "442.155, 510.265, 568.972, 666.481, 863.031" \
                    );
                }
                fall_transition (delay_48ff) {
                    values ( \
                        "18.4625, 35.9054, 62.069, 149.282, 428.367", \
                        "18.4627, 35.9053, 62.0693, 149.283, 428.365", \
                        "20.9897, 36.0311, 62.0691, 149.282, 428.367", \
                        "53.4536, 56.904, 71.065, 149.282, 428.363", \
                        "157.843, 166.695, 171.944, 194.894, 428.457" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_48ff) {
                    values ( \
                        "0.000353946, 0.00035546, 0.000355899, 0.000355457, 0.000350529", \
                        "0.000349838, 0.000352913, 0.000354407, 0.000355554, 0.000353911", \
                        "0.000344816, 0.000348436, 0.0003511, 0.000353992, 0.000354359", \
                        "0.00034374, 0.000345445, 0.000347394, 0.000350932, 0.000353703", \
                        "0.000359457, 0.000355697, 0.000353436, 0.000351899, 0.000352886" \
                    );
                }
                fall_power (energy_48ff) {
                    values ( \
                        "-1.23844e-05, -9.31688e-06, -7.89944e-06, -7.17034e-06, -8.65069e-06", \
                        "-2.03994e-05, -1.49232e-05, -1.15751e-05, -8.69834e-06, -7.67355e-06", \
                        "-2.96594e-05, -2.39546e-05, -1.92336e-05, -1.32596e-05, -9.97992e-06", \
                        "-3.53981e-05, -3.20599e-05, -2.84797e-05, -2.17754e-05, -1.52138e-05", \
                        "-2.84404e-05, -3.08989e-05, -3.15634e-05, -2.99016e-05, -2.47018e-05" \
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
            value : 0.000454986;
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
            capacitance : 0.00540596;
            rise_capacitance : 0.00540314;
            fall_capacitance : 0.00540878;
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
                cell_rise (delay_192ff) {
                    values ( \
                        "19.4342, 25.1195, 58.6048, 132.582, 370.669", \
                        "31.3161, 37.0068, 70.6484, 144.865, 381.305", \
                        "64.8509, 72.693, 106.519, 180.925, 418.279", \
                        "123.661, 146.944, 213.077, 288.737, 526.615", \
                        "182.087, 243.984, 430.96, 598.251, 850.215" \
                    );
                }
                rise_transition (delay_192ff) {
                    values ( \
                        "15.9288, 24.2592, 74.2374, 185.29, 540.677", \
                        "16.0157, 24.2591, 74.235, 185.294, 540.675", \
                        "28.9364, 32.3777, 74.2757, 185.281, 540.679", \
                        "87.3714, 91.7138, 105.041, 188.341, 540.691", \
                        "236.326, 255.198, 291.299, 310.185, 553.095" \
                    );
                }
                cell_fall (delay_192ff) {
                    values ( \
                        "18.0624, 22.7801, 50.3562, 111.121, 307.473", \
                        "31.5688, 36.3265, 64.1868, 125.298, 319.29", \
                        "72.5005, 77.4887, 105.409, 166.796, 362.133", \
                        "174.695, 189.055, 229.532, 291.007, 486.964", \
                        "404.518, 445.162, 562.054, 663.491, 860.164" \
                    );
                }
                fall_transition (delay_192ff) {
                    values ( \
                        "12.5826, 19.1244, 58.366, 145.591, 424.705", \
                        "12.5831, 19.1241, 58.3762, 145.587, 424.67", \
                        "17.4811, 21.5541, 58.3739, 145.593, 424.685", \
                        "51.9718, 53.8918, 68.6644, 145.601, 424.66", \
                        "151.793, 158.97, 171.753, 193.178, 424.985" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_192ff) {
                    values ( \
                        "0.00115268, 0.00115789, 0.001156, 0.00117651, 0.00118767", \
                        "0.00113399, 0.00114296, 0.00115718, 0.00115724, 0.00117385", \
                        "0.00111577, 0.00112425, 0.00114532, 0.00114844, 0.00113994", \
                        "0.00111778, 0.0011202, 0.0011323, 0.00114366, 0.00113172", \
                        "0.00119322, 0.00118247, 0.00115948, 0.00115094, 0.0011461" \
                    );
                }
                fall_power (energy_192ff) {
                    values ( \
                        "-0.000236755, -0.000226038, -0.000211549, -0.000213219, -0.000226343", \
                        "-0.000271597, -0.000256125, -0.000225025, -0.000213556, -0.000216881", \
                        "-0.000304803, -0.000292182, -0.000255119, -0.000230822, -0.000218425", \
                        "-0.00031999, -0.000314377, -0.0002904, -0.000263838, -0.000238163", \
                        "-0.000277743, -0.000286903, -0.000299687, -0.000294495, -0.000274916" \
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
            capacitance : 0.00159504;
            rise_capacitance : 0.00159675;
            fall_capacitance : 0.00159333;
            max_transition : 810;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (B) {
            direction : input;
            capacitance : 0.00152615;
            rise_capacitance : 0.00153667;
            fall_capacitance : 0.00151562;
            max_transition : 810;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (C) {
            direction : input;
            capacitance : 0.00144822;
            rise_capacitance : 0.0014574;
            fall_capacitance : 0.00143905;
            max_transition : 810;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B&C)";
            max_capacitance : 0.0203685;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_48ff) {
                    values ( \
                        "98.2726, 150.174, 227.676, 485.482, 1309.72", \
                        "109.797, 161.984, 239.683, 497.716, 1322.23", \
                        "145.001, 197.439, 275.434, 533.902, 1358.83", \
                        "253.443, 305.637, 383.653, 642.536, 1468.06", \
                        "544.041, 628.186, 711.703, 970.126, 1795.98" \
                    );
                }
                rise_transition (delay_48ff) {
                    values ( \
                        "107.774, 178.167, 283.756, 635.719, 1762", \
                        "107.773, 178.166, 283.755, 635.719, 1762", \
                        "107.769, 178.164, 283.754, 635.718, 1762", \
                        "113.722, 178.202, 283.75, 635.717, 1762", \
                        "244.117, 262.618, 323.193, 635.71, 1762" \
                    );
                }
                cell_fall (delay_48ff) {
                    values ( \
                        "71.8433, 108.318, 162.891, 344.567, 925.485", \
                        "82.5739, 119.224, 173.914, 355.739, 936.988", \
                        "115.784, 152.643, 207.522, 389.592, 971.077", \
                        "218.308, 254.66, 309.317, 491.405, 1073.07", \
                        "477.311, 544.313, 616.585, 799.804, 1379.91" \
                    );
                }
                fall_transition (delay_48ff) {
                    values ( \
                        "71.428, 117.589, 186.822, 417.58, 1155.99", \
                        "71.4292, 117.59, 186.822, 417.581, 1155.99", \
                        "71.4263, 117.591, 186.823, 417.581, 1155.99", \
                        "83.1783, 121.208, 186.874, 417.582, 1155.99", \
                        "186.371, 209.365, 243.688, 426.833, 1155.99" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_48ff) {
                    values ( \
                        "109.673, 162.216, 240.382, 499.349, 1324.88", \
                        "121.36, 174.063, 252.346, 511.473, 1337.26", \
                        "156.904, 209.81, 288.294, 547.713, 1373.84", \
                        "265.499, 318.352, 396.91, 656.643, 1483.19", \
                        "569.668, 644.695, 725.188, 984.655, 1811.45" \
                    );
                }
                rise_transition (delay_48ff) {
                    values ( \
                        "116.551, 187.721, 294.076, 647.461, 1775.64", \
                        "116.549, 187.719, 294.075, 647.46, 1775.64", \
                        "116.547, 187.717, 294.073, 647.457, 1775.64", \
                        "119.071, 187.723, 294.072, 647.456, 1775.64", \
                        "230.739, 257.781, 326.299, 647.461, 1775.63" \
                    );
                }
                cell_fall (delay_48ff) {
                    values ( \
                        "83.0435, 119.434, 173.956, 355.578, 936.415", \
                        "95.1887, 131.661, 186.241, 367.958, 949.128", \
                        "132.473, 169.069, 223.754, 405.609, 986.959", \
                        "243.838, 280.537, 335.36, 517.444, 1099.01", \
                        "543.892, 602.239, 667.324, 850.5, 1432.71" \
                    );
                }
                fall_transition (delay_48ff) {
                    values ( \
                        "71.4281, 117.589, 186.821, 417.58, 1155.99", \
                        "71.4291, 117.59, 186.822, 417.58, 1155.99", \
                        "71.432, 117.592, 186.823, 417.581, 1155.99", \
                        "73.9726, 117.709, 186.826, 417.583, 1155.99", \
                        "141.394, 170.945, 216.511, 419.191, 1155.99" \
                    );
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_48ff) {
                    values ( \
                        "117.535, 170.979, 250.029, 510.565, 1338.02", \
                        "129.299, 182.817, 261.922, 522.568, 1350.26", \
                        "165.159, 218.809, 298.04, 558.86, 1386.82", \
                        "274.007, 327.666, 406.988, 668.03, 1496.26", \
                        "586.747, 656.34, 735.597, 996.387, 1824.8" \
                    );
                }
                rise_transition (delay_48ff) {
                    values ( \
                        "122.619, 194.346, 301.262, 655.757, 1785.61", \
                        "122.619, 194.345, 301.262, 655.757, 1785.61", \
                        "122.616, 194.343, 301.26, 655.754, 1785.61", \
                        "123.222, 194.313, 301.259, 655.751, 1785.61", \
                        "218.962, 252.665, 327.25, 655.751, 1785.6" \
                    );
                }
                cell_fall (delay_48ff) {
                    values ( \
                        "87.2626, 123.639, 178.147, 359.728, 940.576", \
                        "100.954, 137.405, 191.971, 373.673, 954.787", \
                        "141.492, 178.052, 232.712, 414.538, 995.882", \
                        "256.758, 293.364, 348.121, 530.128, 1111.65", \
                        "569.838, 621.237, 681.816, 864.409, 1446.41" \
                    );
                }
                fall_transition (delay_48ff) {
                    values ( \
                        "71.4281, 117.589, 186.821, 417.58, 1155.99", \
                        "71.4291, 117.59, 186.822, 417.58, 1155.99", \
                        "71.4319, 117.591, 186.823, 417.581, 1155.99", \
                        "71.6613, 117.584, 186.826, 417.582, 1155.99", \
                        "118.48, 152.792, 205.838, 417.981, 1155.99" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_48ff) {
                    values ( \
                        "0.000443004, 0.000444333, 0.000445016, 0.000445619, 0.000445266", \
                        "0.000439101, 0.000442166, 0.000443918, 0.000445662, 0.000445709", \
                        "0.000430994, 0.000435769, 0.000439416, 0.00044358, 0.000445537", \
                        "0.000422549, 0.000426764, 0.000430956, 0.000437795, 0.000443222", \
                        "0.000419268, 0.000421308, 0.00042381, 0.000429459, 0.000437425" \
                    );
                }
                fall_power (energy_48ff) {
                    values ( \
                        "0.000155816, 0.000156556, 0.000156967, 0.00015699, 0.000155596", \
                        "0.000152459, 0.000154387, 0.000155655, 0.000156632, 0.000157111", \
                        "0.000145469, 0.000149272, 0.000151947, 0.000154811, 0.000156195", \
                        "0.000136332, 0.000140635, 0.000144686, 0.000150319, 0.000154163", \
                        "0.000131593, 0.000133874, 0.000136661, 0.000142572, 0.00014939" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_48ff) {
                    values ( \
                        "0.000517118, 0.000523451, 0.000528772, 0.000537276, 0.000546488", \
                        "0.000514611, 0.000521709, 0.000527556, 0.000536754, 0.000546181", \
                        "0.000509641, 0.000517594, 0.00052451, 0.000535104, 0.000545961", \
                        "0.000504971, 0.000512198, 0.000519285, 0.000531393, 0.00054445", \
                        "0.000506939, 0.000511056, 0.000516073, 0.000526631, 0.000540918" \
                    );
                }
                fall_power (energy_48ff) {
                    values ( \
                        "0.000157896, 0.000158247, 0.000158433, 0.000158286, 0.000156861", \
                        "0.000156238, 0.000157137, 0.000157784, 0.000158187, 0.000158411", \
                        "0.0001527, 0.000154533, 0.000155827, 0.000157198, 0.000157714", \
                        "0.00014771, 0.000149858, 0.000151961, 0.000154767, 0.000156589", \
                        "0.00014343, 0.00014507, 0.000146775, 0.000150079, 0.00015368" \
                    );
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power (energy_48ff) {
                    values ( \
                        "0.000573404, 0.000586547, 0.000597725, 0.000615771, 0.000636203", \
                        "0.000571827, 0.000585001, 0.000596253, 0.000614624, 0.000635146", \
                        "0.000569843, 0.000582901, 0.000594533, 0.000613434, 0.000634877", \
                        "0.000569348, 0.000580966, 0.000592184, 0.000611475, 0.000634017", \
                        "0.000578059, 0.000584727, 0.0005929, 0.000609851, 0.000632488" \
                    );
                }
                fall_power (energy_48ff) {
                    values ( \
                        "0.000155559, 0.000155857, 0.000156008, 0.000155824, 0.000154259", \
                        "0.000154092, 0.000154902, 0.000155455, 0.000155777, 0.000155826", \
                        "0.000151009, 0.00015258, 0.000153725, 0.000154917, 0.00015536", \
                        "0.000146647, 0.000148483, 0.000150316, 0.000152747, 0.000154305", \
                        "0.000142839, 0.000144223, 0.00014568, 0.000148536, 0.000151663" \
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
            capacitance : 0.0013972;
            rise_capacitance : 0.0013972;
            fall_capacitance : 0.0013972;
            max_transition : 810;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (B) {
            direction : input;
            capacitance : 0.00153799;
            rise_capacitance : 0.00153775;
            fall_capacitance : 0.00153823;
            max_transition : 810;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (C) {
            direction : input;
            capacitance : 0.00153509;
            rise_capacitance : 0.00153477;
            fall_capacitance : 0.00153541;
            max_transition : 810;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (Y) {
            direction : output;
            function : "!(A|B|C)";
            max_capacitance : 0.0235479;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_48ff) {
                    values ( \
                        "110.725, 159.102, 231.512, 472.639, 1243.9", \
                        "122.308, 170.834, 243.353, 484.633, 1256.14", \
                        "155.948, 204.601, 277.263, 518.764, 1290.53", \
                        "247.092, 295.808, 368.552, 610.283, 1382.35", \
                        "450.816, 533.766, 626.642, 873.161, 1646.29" \
                    );
                }
                rise_transition (delay_48ff) {
                    values ( \
                        "88.9942, 150.908, 243.767, 553.272, 1543.66", \
                        "88.9944, 150.908, 243.767, 553.272, 1543.66", \
                        "88.9955, 150.909, 243.767, 553.272, 1543.66", \
                        "92.3012, 151.19, 243.769, 553.272, 1543.66", \
                        "188.048, 232.734, 294.265, 559.679, 1543.66" \
                    );
                }
                cell_fall (delay_48ff) {
                    values ( \
                        "30.8629, 43.9424, 63.0556, 125.451, 322.401", \
                        "44.5274, 57.6376, 76.7848, 139.263, 336.356", \
                        "85.8588, 98.8893, 118.061, 180.631, 378.005", \
                        "207.8, 223.6, 242.345, 304.797, 502.319", \
                        "505.131, 549.36, 594.099, 678.123, 875.261" \
                    );
                }
                fall_transition (delay_48ff) {
                    values ( \
                        "28.9452, 46.7318, 73.2324, 161.113, 441.187", \
                        "28.8779, 46.7126, 73.2282, 161.114, 441.188", \
                        "28.5212, 46.4966, 73.1777, 161.112, 441.189", \
                        "48.1306, 57.2825, 77.1261, 161.056, 441.188", \
                        "142.446, 154.185, 162.783, 197.279, 441.167" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_48ff) {
                    values ( \
                        "103.24, 151.667, 224.106, 465.275, 1236.57", \
                        "112.669, 161.284, 233.856, 475.189, 1246.77", \
                        "142.407, 191.176, 263.926, 505.529, 1277.35", \
                        "230.98, 280.043, 352.99, 594.962, 1367.19", \
                        "413.614, 509.785, 611.018, 860.796, 1634.44" \
                    );
                }
                rise_transition (delay_48ff) {
                    values ( \
                        "88.9941, 150.908, 243.767, 553.272, 1543.65", \
                        "88.9945, 150.908, 243.767, 553.271, 1543.66", \
                        "88.9958, 150.909, 243.767, 553.272, 1543.66", \
                        "99.2966, 153.396, 243.775, 553.272, 1543.66", \
                        "226.399, 264.4, 315.562, 563.596, 1543.66" \
                    );
                }
                cell_fall (delay_48ff) {
                    values ( \
                        "30.1285, 42.808, 61.5376, 123.276, 319.48", \
                        "43.7323, 56.4826, 75.2705, 137.116, 333.469", \
                        "84.8179, 97.606, 116.474, 178.454, 375.118", \
                        "204.866, 221.691, 240.495, 302.525, 499.389", \
                        "492.936, 541.139, 588.59, 675.503, 872.225" \
                    );
                }
                fall_transition (delay_48ff) {
                    values ( \
                        "27.0721, 44.7245, 71.1042, 158.73, 438.36", \
                        "27.0693, 44.7242, 71.1038, 158.731, 438.36", \
                        "27.2081, 44.6915, 71.103, 158.731, 438.361", \
                        "50.013, 57.6107, 76.2245, 158.729, 438.361", \
                        "150.273, 159.917, 166.767, 197.546, 438.362" \
                    );
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_48ff) {
                    values ( \
                        "84.2342, 132.752, 205.242, 446.456, 1217.79", \
                        "91.708, 140.466, 213.128, 454.548, 1226.17", \
                        "115.568, 164.255, 237.006, 478.654, 1250.52", \
                        "190.021, 239.813, 311.134, 551.673, 1323.25", \
                        "315.353, 419.607, 528.782, 779.197, 1544.35" \
                    );
                }
                rise_transition (delay_48ff) {
                    values ( \
                        "88.9936, 150.908, 243.767, 553.272, 1543.66", \
                        "88.9923, 150.908, 243.767, 553.272, 1543.66", \
                        "88.6085, 150.904, 243.767, 553.272, 1543.66", \
                        "120.173, 163.794, 246.085, 553.272, 1543.66", \
                        "287.499, 324.084, 366.992, 583.533, 1543.66" \
                    );
                }
                cell_fall (delay_48ff) {
                    values ( \
                        "27.423, 39.8066, 58.2529, 119.531, 315.274", \
                        "40.9859, 53.4713, 71.9978, 133.402, 329.301", \
                        "81.9995, 94.5388, 113.159, 174.728, 370.956", \
                        "198.724, 217.844, 237.087, 298.738, 495.2", \
                        "472.178, 527.87, 579.964, 671.509, 867.967" \
                    );
                }
                fall_transition (delay_48ff) {
                    values ( \
                        "24.7885, 42.231, 68.395, 155.607, 434.687", \
                        "24.7883, 42.231, 68.395, 155.608, 434.689", \
                        "25.759, 42.2312, 68.3952, 155.607, 434.688", \
                        "54.0848, 58.8545, 75.2844, 155.606, 434.687", \
                        "161.57, 167.692, 172.018, 197.806, 434.709" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_48ff) {
                    values ( \
                        "0.000597188, 0.000598046, 0.000598424, 0.000598772, 0.000598554", \
                        "0.000594812, 0.000596421, 0.000597269, 0.000598106, 0.000597433", \
                        "0.000590996, 0.0005932, 0.000594888, 0.00059687, 0.000597922", \
                        "0.000586878, 0.000589057, 0.000590984, 0.000593992, 0.000596239", \
                        "0.000584298, 0.000585912, 0.00058746, 0.000590293, 0.000593589" \
                    );
                }
                fall_power (energy_48ff) {
                    values ( \
                        "0.000145427, 0.000158394, 0.000169202, 0.00018513, 0.000199129", \
                        "0.000141889, 0.00015547, 0.000166839, 0.000183505, 0.000199582", \
                        "0.000135952, 0.000150325, 0.000162593, 0.000180826, 0.000197718", \
                        "0.000131763, 0.000144328, 0.000156312, 0.000175857, 0.000194829", \
                        "0.000142834, 0.000148579, 0.000155697, 0.000170712, 0.000189476" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_48ff) {
                    values ( \
                        "0.000574527, 0.000575506, 0.000575989, 0.000576526, 0.000577253", \
                        "0.000571486, 0.000573445, 0.000574543, 0.000575681, 0.000576132", \
                        "0.000566569, 0.000569352, 0.00057149, 0.000573943, 0.000574819", \
                        "0.00056134, 0.000564089, 0.000566551, 0.000570389, 0.000573331", \
                        "0.000559634, 0.000561133, 0.000562756, 0.000566009, 0.000570065" \
                    );
                }
                fall_power (energy_48ff) {
                    values ( \
                        "8.39886e-05, 9.02134e-05, 9.51328e-05, 0.000101786, 0.000106011", \
                        "7.86772e-05, 8.6531e-05, 9.2717e-05, 0.000100811, 0.000107312", \
                        "6.85953e-05, 7.82511e-05, 8.62851e-05, 9.72656e-05, 0.000105518", \
                        "5.96069e-05, 6.77387e-05, 7.58947e-05, 8.94347e-05, 0.000101363", \
                        "6.45662e-05, 6.7108e-05, 7.08465e-05, 8.00386e-05, 9.29075e-05" \
                    );
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power (energy_48ff) {
                    values ( \
                        "0.00053644, 0.000537579, 0.000538112, 0.000538424, 0.000537251", \
                        "0.000532525, 0.000534974, 0.000536382, 0.0005377, 0.000537176", \
                        "0.000526766, 0.000530079, 0.000532687, 0.000535735, 0.000537102", \
                        "0.000523712, 0.000525785, 0.000528033, 0.000532011, 0.000535378", \
                        "0.000535834, 0.000533503, 0.000532116, 0.000531638, 0.000533505" \
                    );
                }
                fall_power (energy_48ff) {
                    values ( \
                        "2.76505e-06, 5.06835e-06, 6.25094e-06, 6.90069e-06, 5.68744e-06", \
                        "-4.01075e-06, 9.44236e-07, 4.01655e-06, 6.6895e-06, 7.61934e-06", \
                        "-1.6328e-05, -9.35667e-06, -3.81129e-06, 2.68347e-06, 5.98046e-06", \
                        "-2.6803e-05, -2.20605e-05, -1.67202e-05, -7.16758e-06, 8.15271e-07", \
                        "-2.41363e-05, -2.49092e-05, -2.42313e-05, -1.96905e-05, -1.03918e-05" \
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
