/* agate_ss_n40C_0v50.lib, written by agate.characterizer.characterize from
   the netlists that signoff extract writes. Rebuild it with make liberty;
   never edit it.

   Corner ss_n40C_0v50: process ss, 0.5 V, -40 C,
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
   9000 ns and 6 fF here. */
library (agate_ss_n40C_0v50) {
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
    nom_temperature : -40;
    operating_conditions (ss_n40C_0v50) {
        process : 1;
        voltage : 0.5;
        temperature : -40;
    }
    default_operating_conditions : ss_n40C_0v50;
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
    default_max_transition : 81000;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_cell_leakage_power : 0;
    default_leakage_power_density : 0;
    default_fanout_load : 1;

    lu_table_template (delay_1_3_6_16_48ff) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1000, 3000, 9000, 27000, 81000");
        index_2 ("0.001, 0.003, 0.006, 0.016, 0.048");
    }

    power_lut_template (energy_1_3_6_16_48ff) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1000, 3000, 9000, 27000, 81000");
        index_2 ("0.001, 0.003, 0.006, 0.016, 0.048");
    }

    lu_table_template (delay_3_6_24_64_192ff) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1000, 3000, 9000, 27000, 81000");
        index_2 ("0.003, 0.006, 0.024, 0.064, 0.192");
    }

    power_lut_template (energy_3_6_24_64_192ff) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1000, 3000, 9000, 27000, 81000");
        index_2 ("0.003, 0.006, 0.024, 0.064, 0.192");
    }

    cell (agate_inv_1) {
        area : 3.2844;
        cell_leakage_power : 1.31622e-07;
        leakage_power () {
            when : "!A";
            value : 2.28767e-08;
        }
        leakage_power () {
            when : "A";
            value : 2.40368e-07;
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
            capacitance : 0.00138605;
            rise_capacitance : 0.00138524;
            fall_capacitance : 0.00138686;
            max_transition : 81000;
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
                        "2608.95, 4200.57, 6578.86, 14494.6, 39799.5", \
                        "3910.1, 5505.95, 7887.4, 15810.6, 41131.8", \
                        "7831.63, 9424.57, 11808.5, 19739.4, 45079.9", \
                        "18157, 21002.4, 23591.5, 31516.3, 56881.9", \
                        "40028, 47912, 54897.9, 66883.7, 92225.6" \
                    );
                }
                rise_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "2538.61, 4901.43, 8445.51, 20259.3, 58063.4", \
                        "2538.59, 4901.38, 8445.53, 20259.3, 58063.2", \
                        "2846.98, 4920.58, 8445.49, 20259.3, 58063.5", \
                        "6677.77, 7398.03, 9547.8, 20259.3, 58063.1", \
                        "18855.9, 20395.2, 21560.3, 25775.7, 58075.9" \
                    );
                }
                cell_fall (delay_1_3_6_16_48ff) {
                    values ( \
                        "2129.92, 3265.92, 4961.57, 10602, 28637", \
                        "3581.64, 4721.79, 6421.72, 12071.5, 30104.9", \
                        "7955.66, 9097.24, 10801.2, 16457.8, 34526.4", \
                        "20541.9, 22233.7, 23950, 29615, 47696.1", \
                        "52426.2, 57552.8, 61880.7, 69090.7, 87190.6" \
                    );
                }
                fall_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "1815.76, 3505.79, 6040.88, 14491.2, 41532.1", \
                        "1815.8, 3505.77, 6040.87, 14491.2, 41532.3", \
                        "1907.07, 3505.86, 6040.91, 14491.1, 41532.1", \
                        "4040.96, 4614.63, 6404.18, 14491, 41532.3", \
                        "12415.8, 12855.3, 13117.8, 16733.6, 41531.8" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000341674, 0.000342349, 0.000342273, 0.000341286, 0.00033649", \
                        "0.000339319, 0.000340969, 0.000341748, 0.000342476, 0.000340289", \
                        "0.000335809, 0.000338198, 0.000339803, 0.000341421, 0.000341239", \
                        "0.000332102, 0.000334527, 0.000336481, 0.000339219, 0.000340938", \
                        "0.000328973, 0.000331068, 0.000332872, 0.00033582, 0.000338933" \
                    );
                }
                fall_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "-3.58842e-06, -2.23775e-06, -1.64699e-06, -1.66368e-06, -2.64658e-06", \
                        "-7.2707e-06, -4.72726e-06, -3.17435e-06, -1.79999e-06, -6.11419e-07", \
                        "-1.20788e-05, -8.98766e-06, -6.6282e-06, -3.74706e-06, -1.87555e-06", \
                        "-1.66126e-05, -1.37807e-05, -1.13694e-05, -7.47291e-06, -3.85924e-06", \
                        "-2.03667e-05, -1.79911e-05, -1.58915e-05, -1.22603e-05, -7.64552e-06" \
                    );
                }
            }
        }
    }

    cell (agate_inv_4) {
        area : 5.474;
        cell_leakage_power : 5.26218e-07;
        leakage_power () {
            when : "!A";
            value : 9.11815e-08;
        }
        leakage_power () {
            when : "A";
            value : 9.61255e-07;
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
            capacitance : 0.0048622;
            rise_capacitance : 0.00486232;
            fall_capacitance : 0.00486208;
            max_transition : 81000;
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
                        "2045.63, 2645.82, 6202.43, 14074.4, 39431.6", \
                        "3347.27, 3949.59, 7521.92, 15418.1, 40580.5", \
                        "7249.84, 7872.99, 11448.6, 19363.4, 44631.7", \
                        "16567, 18258.6, 23238.8, 31153.3, 56472.6", \
                        "35668.4, 40320.9, 54048.9, 66515.8, 91859.1" \
                    );
                }
                rise_transition (delay_3_6_24_64_192ff) {
                    values ( \
                        "1725.16, 2611.12, 7927.42, 19741.6, 57546.3", \
                        "1725.13, 2611.27, 7927.68, 19741.6, 57548.4", \
                        "2305.71, 2909.57, 7927.21, 19741.9, 57543.3", \
                        "6344.87, 6727.9, 9185, 19742.8, 57546.2", \
                        "17972.5, 18971.2, 21460.2, 25488.9, 57582.1" \
                    );
                }
                cell_fall (delay_3_6_24_64_192ff) {
                    values ( \
                        "1723.22, 2151.1, 4675.49, 10254.5, 28365.9", \
                        "3174.35, 3605.33, 6153.43, 11769.5, 29567.2", \
                        "7552.4, 7981.12, 10537.5, 16173.2, 34145.1", \
                        "19557.2, 20597.8, 23691.4, 29344.5, 47375.2", \
                        "49431.6, 52602.2, 61359.7, 68836, 86899.1" \
                    );
                }
                fall_transition (delay_3_6_24_64_192ff) {
                    values ( \
                        "1234.36, 1868.14, 5671.09, 14122, 41156.5", \
                        "1234.23, 1868.03, 5670.76, 14121.4, 41162.1", \
                        "1462.7, 1956.65, 5671.44, 14120.4, 41157.6", \
                        "3930.29, 4076.22, 6113.09, 14121.7, 41160.7", \
                        "12170.4, 12504.1, 13120.3, 16492.2, 41159.7" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_3_6_24_64_192ff) {
                    values ( \
                        "0.00109529, 0.00109731, 0.00109053, 0.0011105, 0.00112079", \
                        "0.00108558, 0.00109071, 0.00109583, 0.00109439, 0.00110894", \
                        "0.0010714, 0.00107774, 0.00109098, 0.00108704, 0.00108004", \
                        "0.00105753, 0.00106363, 0.00107872, 0.00108679, 0.00106778", \
                        "0.00104655, 0.00105134, 0.0010657, 0.00107607, 0.00107937" \
                    );
                }
                fall_power (energy_3_6_24_64_192ff) {
                    values ( \
                        "-0.000201062, -0.000196397, -0.000190401, -0.000193814, -0.000205223", \
                        "-0.000216926, -0.000208826, -0.000194449, -0.00018976, -0.000193639", \
                        "-0.000234934, -0.000227427, -0.000207343, -0.000195419, -0.000189884", \
                        "-0.000251084, -0.000244356, -0.000226013, -0.000210069, -0.000195846", \
                        "-0.000264107, -0.000258762, -0.000243031, -0.000228761, -0.000210459" \
                    );
                }
            }
        }
    }

    cell (agate_nand3_1) {
        area : 5.474;
        cell_leakage_power : 3.35154e-08;
        leakage_power () {
            when : "!A & !B & !C";
            value : 1.97325e-08;
        }
        leakage_power () {
            when : "!A & !B & C";
            value : 2.38525e-08;
        }
        leakage_power () {
            when : "!A & B & !C";
            value : 2.37441e-08;
        }
        leakage_power () {
            when : "!A & B & C";
            value : 4.70543e-08;
        }
        leakage_power () {
            when : "A & !B & !C";
            value : 2.32019e-08;
        }
        leakage_power () {
            when : "A & !B & C";
            value : 4.25007e-08;
        }
        leakage_power () {
            when : "A & B & !C";
            value : 4.22839e-08;
        }
        leakage_power () {
            when : "A & B & C";
            value : 4.57533e-08;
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
            capacitance : 0.00128102;
            rise_capacitance : 0.001278;
            fall_capacitance : 0.00128403;
            max_transition : 81000;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (B) {
            direction : input;
            capacitance : 0.00127591;
            rise_capacitance : 0.00128489;
            fall_capacitance : 0.00126694;
            max_transition : 81000;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (C) {
            direction : input;
            capacitance : 0.00125265;
            rise_capacitance : 0.00126705;
            fall_capacitance : 0.00123824;
            max_transition : 81000;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B&C)";
            max_capacitance : 0.0190259;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_1_3_6_16_48ff) {
                    values ( \
                        "10358.8, 15845.7, 24052.3, 51373.4, 138743", \
                        "11668.3, 17175.5, 25398.1, 52732, 140126", \
                        "15636.5, 21161, 29403.3, 56775.4, 144202", \
                        "27724.9, 33240.3, 41486.4, 68887.5, 156381", \
                        "63746.1, 69737.6, 77955.6, 105335, 192846" \
                    );
                }
                rise_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "11782.6, 19307.6, 30595.1, 68220.1, 188620", \
                        "11782.5, 19307.5, 30595.1, 68220.2, 188620", \
                        "11782.2, 19307.3, 30595, 68220.1, 188620", \
                        "11787, 19306.8, 30594.6, 68219.9, 188620", \
                        "17336.6, 21890.7, 31193.6, 68219.4, 188620" \
                    );
                }
                cell_fall (delay_1_3_6_16_48ff) {
                    values ( \
                        "6576.21, 9880.15, 14828.4, 31312.7, 84022.8", \
                        "7800.7, 11111.5, 16066.6, 32560.5, 85310.3", \
                        "11508.9, 14828.7, 19790.3, 36293.8, 89060.1", \
                        "22795.5, 26070.2, 31011.7, 47505, 100272", \
                        "53936.1, 59186.8, 65034.8, 81336.2, 133966" \
                    );
                }
                fall_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "6609.27, 10808.6, 17107.3, 38102.5, 105287", \
                        "6609.37, 10808.6, 17107.3, 38102.5, 105287", \
                        "6609.65, 10808.8, 17107.4, 38102.5, 105287", \
                        "7234.6, 10948.2, 17107.5, 38102.7, 105287", \
                        "14779.7, 16890.3, 20526.2, 38446.3, 105287" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_1_3_6_16_48ff) {
                    values ( \
                        "11202.3, 16747.3, 25014, 52444.6, 139952", \
                        "12523.6, 18080.6, 26358.8, 53797.5, 141327", \
                        "16516.9, 22087.7, 30378.6, 57846.7, 145405", \
                        "28622.7, 34192.7, 42489.2, 69979, 157593", \
                        "64959.2, 70705.6, 78978, 106456, 194080" \
                    );
                }
                rise_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "12390.3, 19963.6, 31300.7, 69023.3, 189565", \
                        "12390.3, 19963.6, 31300.7, 69023.3, 189565", \
                        "12390.1, 19963.5, 31300.7, 69023.2, 189565", \
                        "12389, 19963.2, 31300.5, 69023.2, 189565", \
                        "16788.6, 21961.7, 31696, 69022.9, 189565" \
                    );
                }
                cell_fall (delay_1_3_6_16_48ff) {
                    values ( \
                        "7511.47, 10809.6, 15755.2, 32242.8, 84947.8", \
                        "8840.79, 12143.9, 17095.3, 33584.7, 86325.8", \
                        "12895.3, 16200.7, 21152.5, 37650.3, 90410.2", \
                        "25080.2, 28390.9, 33347.2, 49849.6, 102621", \
                        "59964.3, 64500.1, 69744.2, 86293.6, 139095" \
                    );
                }
                fall_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "6609.27, 10808.6, 17107.3, 38102.4, 105287", \
                        "6609.36, 10808.6, 17107.3, 38102.5, 105287", \
                        "6609.66, 10808.8, 17107.4, 38102.5, 105287", \
                        "6666.64, 10809.3, 17107.7, 38102.7, 105287", \
                        "11129.4, 13771.4, 18506.5, 38103.1, 105287" \
                    );
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_1_3_6_16_48ff) {
                    values ( \
                        "11815.3, 17429.1, 25762.7, 53315.2, 140980", \
                        "13141.3, 18762.8, 27105.6, 54666.5, 142347", \
                        "17155.4, 22785.3, 31135.5, 58715.9, 146426", \
                        "29278.8, 34912.2, 43268.6, 70863.9, 158619", \
                        "65807.5, 71451.2, 79774.5, 107364, 195124" \
                    );
                }
                rise_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "12828.3, 20434.1, 31803.8, 69591.7, 190238", \
                        "12828.2, 20434.1, 31803.8, 69591.7, 190238", \
                        "12828.1, 20434, 31803.8, 69591.7, 190238", \
                        "12820.9, 20433.7, 31803.7, 69591.7, 190238", \
                        "16364.5, 21963.6, 32034.7, 69591.5, 190238" \
                    );
                }
                cell_fall (delay_1_3_6_16_48ff) {
                    values ( \
                        "7825.45, 11124.1, 16068.6, 32551.2, 85267.9", \
                        "9283.69, 12585.6, 17535.2, 34027.6, 86765.5", \
                        "13628.2, 16932.8, 21887.1, 38380.9, 91138.3", \
                        "26197.7, 29503.8, 34457.3, 50955.3, 103729", \
                        "62028.7, 66076, 71125.6, 87655.9, 140446" \
                    );
                }
                fall_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "6609.27, 10808.6, 17107.2, 38102.4, 105287", \
                        "6609.37, 10808.6, 17107.3, 38102.5, 105287", \
                        "6609.66, 10808.8, 17107.4, 38102.5, 105287", \
                        "6610.6, 10809.3, 17107.7, 38102.7, 105287", \
                        "9464.9, 12589.8, 17869, 38103, 105287" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000434334, 0.000435023, 0.000435302, 0.000435582, 0.000435229", \
                        "0.000431908, 0.000433743, 0.000434686, 0.000435632, 0.000435379", \
                        "0.000426798, 0.000429702, 0.000431951, 0.000434447, 0.000435378", \
                        "0.000421086, 0.000423856, 0.000426524, 0.000430825, 0.000434227", \
                        "0.000416187, 0.000418546, 0.000420795, 0.000425035, 0.000430372" \
                    );
                }
                fall_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000164655, 0.000164922, 0.000164875, 0.000164695, 0.000163476", \
                        "0.000163321, 0.000164083, 0.000164613, 0.000164894, 0.000165211", \
                        "0.000160333, 0.000161991, 0.000163123, 0.000164262, 0.000164878", \
                        "0.000155671, 0.000157997, 0.000159945, 0.000162496, 0.00016418", \
                        "0.000150794, 0.000153039, 0.000155196, 0.000158818, 0.000162297" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000485619, 0.000490238, 0.000494162, 0.000500613, 0.000507931", \
                        "0.000484134, 0.000489263, 0.000493527, 0.000500388, 0.000507731", \
                        "0.000480993, 0.000486727, 0.000491776, 0.000499592, 0.00050768", \
                        "0.000477722, 0.000483126, 0.000488335, 0.000497256, 0.000507179", \
                        "0.000476567, 0.000480712, 0.000485136, 0.000493647, 0.000504675" \
                    );
                }
                fall_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000166162, 0.000166224, 0.00016615, 0.000165912, 0.000164779", \
                        "0.000165668, 0.000165919, 0.000166173, 0.000166209, 0.000166492", \
                        "0.000164525, 0.00016512, 0.000165533, 0.000165964, 0.000166217", \
                        "0.000162806, 0.000163617, 0.000164325, 0.00016529, 0.000165936", \
                        "0.000160994, 0.00016177, 0.000162538, 0.000163864, 0.000165196" \
                    );
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000527004, 0.000536393, 0.000544277, 0.000557588, 0.000573231", \
                        "0.000525939, 0.000535478, 0.000543672, 0.000557153, 0.000572631", \
                        "0.000524508, 0.000534022, 0.000542566, 0.000556582, 0.00057268", \
                        "0.000523617, 0.000532426, 0.00054081, 0.000555271, 0.000572479", \
                        "0.000526393, 0.000532812, 0.000539876, 0.000553512, 0.000571225" \
                    );
                }
                fall_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000163823, 0.000163988, 0.000163779, 0.000163466, 0.000162135", \
                        "0.000163379, 0.000163613, 0.000163872, 0.000164076, 0.000164601", \
                        "0.000162493, 0.000162952, 0.000163284, 0.00016368, 0.000164125", \
                        "0.000161217, 0.000161805, 0.000162339, 0.000163076, 0.000163677", \
                        "0.000159899, 0.00016044, 0.000160993, 0.000161982, 0.000163002" \
                    );
                }
            }
        }
    }

    cell (agate_nor3_1) {
        area : 4.3792;
        cell_leakage_power : 1.11741e-07;
        leakage_power () {
            when : "!A & !B & !C";
            value : 7.37255e-08;
        }
        leakage_power () {
            when : "!A & !B & C";
            value : 2.50776e-07;
        }
        leakage_power () {
            when : "!A & B & !C";
            value : 1.79869e-07;
        }
        leakage_power () {
            when : "!A & B & C";
            value : 6.08235e-08;
        }
        leakage_power () {
            when : "A & !B & !C";
            value : 1.70871e-07;
        }
        leakage_power () {
            when : "A & !B & C";
            value : 6.0932e-08;
        }
        leakage_power () {
            when : "A & B & !C";
            value : 5.76795e-08;
        }
        leakage_power () {
            when : "A & B & C";
            value : 3.92481e-08;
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
            capacitance : 0.00117466;
            rise_capacitance : 0.00116898;
            fall_capacitance : 0.00118033;
            max_transition : 81000;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (B) {
            direction : input;
            capacitance : 0.00126397;
            rise_capacitance : 0.00125964;
            fall_capacitance : 0.00126831;
            max_transition : 81000;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (C) {
            direction : input;
            capacitance : 0.00123734;
            rise_capacitance : 0.00124091;
            fall_capacitance : 0.00123377;
            max_transition : 81000;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (Y) {
            direction : output;
            function : "!(A|B|C)";
            max_capacitance : 0.0219243;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_1_3_6_16_48ff) {
                    values ( \
                        "11958.1, 17255.1, 25191.6, 51666.1, 136352", \
                        "13248.9, 18556.6, 26505.7, 52989.5, 137705", \
                        "17120.5, 22437.3, 30394, 56894.5, 141624", \
                        "28145.2, 33465.6, 41429.3, 67936.3, 152683", \
                        "58563.6, 65032.2, 73174.3, 99741.1, 184526" \
                    );
                }
                rise_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "9878.45, 16646, 26797.1, 60633.8, 168911", \
                        "9878.47, 16646, 26797.1, 60633.8, 168911", \
                        "9878.55, 16646, 26797.1, 60633.8, 168911", \
                        "9879.18, 16646.2, 26797.2, 60633.9, 168911", \
                        "13909, 19143.6, 27844.8, 60633.9, 168911" \
                    );
                }
                cell_fall (delay_1_3_6_16_48ff) {
                    values ( \
                        "2777.66, 3955.18, 5691.34, 11400.8, 29517.4", \
                        "4234.47, 5413.83, 7152.58, 12870.1, 30984.8", \
                        "8616.64, 9794.14, 11535.6, 17258.3, 35406.4", \
                        "21725, 22970.9, 24693.2, 30419.1, 48578.8", \
                        "56373.6, 59899, 63347.9, 69908.4, 88076.6" \
                    );
                }
                fall_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "2713.57, 4418.87, 6967.96, 15445.1, 42529.7", \
                        "2709.29, 4417.63, 6967.64, 15445.1, 42529.9", \
                        "2677.04, 4404.82, 6964.46, 15444.8, 42529.4", \
                        "3870.58, 4958.82, 7088.15, 15441.8, 42529.4", \
                        "11260.7, 12012.6, 12549.8, 17183, 42528.7" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_1_3_6_16_48ff) {
                    values ( \
                        "11226.1, 16529.7, 24473.2, 50938.9, 135627", \
                        "12353.9, 17669.4, 25623.1, 52112.6, 136821", \
                        "15859.8, 21187.8, 29153.5, 55656.2, 140393", \
                        "26497.3, 31833.7, 39809.9, 66332.3, 151088", \
                        "55991.8, 63219.4, 71617.4, 98236.8, 183055" \
                    );
                }
                rise_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "9878.45, 16646, 26797.1, 60633.8, 168911", \
                        "9878.47, 16646, 26797.1, 60633.8, 168911", \
                        "9878.55, 16646, 26797.1, 60633.8, 168911", \
                        "9954.23, 16646.2, 26797.2, 60633.8, 168911", \
                        "16383.4, 20821.6, 28672.4, 60633.9, 168911" \
                    );
                }
                cell_fall (delay_1_3_6_16_48ff) {
                    values ( \
                        "2742.86, 3897.59, 5612.13, 11284.5, 29357.2", \
                        "4197.43, 5355.53, 7073.41, 12754.4, 30824.5", \
                        "8569.42, 9731.09, 11454, 17141.7, 35246.5", \
                        "21608.1, 22885.5, 24600.7, 30299.3, 48417.6", \
                        "55814.9, 59541.9, 63117.8, 69773.4, 87911.8" \
                    );
                }
                fall_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "2593.76, 4291.85, 6835.28, 15302.8, 42371.1", \
                        "2593.47, 4291.78, 6835.22, 15302.9, 42370.9", \
                        "2584.52, 4289.53, 6835.04, 15302.7, 42370.9", \
                        "3915.75, 4931.78, 7005.4, 15302.7, 42370.9", \
                        "11702.6, 12315.6, 12740.8, 17156.4, 42371.1" \
                    );
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_1_3_6_16_48ff) {
                    values ( \
                        "9293.74, 14605.6, 22558.2, 49030.6, 133707", \
                        "10280.2, 15609.2, 23572.6, 50070.3, 134777", \
                        "13295.2, 18632.8, 26607.5, 53120, 137854", \
                        "22699.6, 27912.1, 35826.3, 62299.5, 147036", \
                        "46882, 55166.7, 64309.2, 90272.4, 174701" \
                    );
                }
                rise_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "9878.44, 16646, 26797.1, 60633.8, 168911", \
                        "9878.47, 16646, 26797.1, 60633.8, 168911", \
                        "9877.98, 16646, 26797.1, 60633.8, 168911", \
                        "10900.4, 16851.2, 26795.6, 60633.9, 168911", \
                        "22209.1, 25714.6, 31723.6, 61027, 168911" \
                    );
                }
                cell_fall (delay_1_3_6_16_48ff) {
                    values ( \
                        "2586.47, 3721.45, 5417.3, 11057.8, 29093.4", \
                        "4040.33, 5179.5, 6879.21, 12529.1, 30562.1", \
                        "8410.14, 9553.7, 11258.9, 16916.3, 34985.1", \
                        "21332.9, 22697.3, 24402.4, 30072.1, 48155.1", \
                        "54795.3, 58910, 62715.1, 69540.7, 87647.2" \
                    );
                }
                fall_transition (delay_1_3_6_16_48ff) {
                    values ( \
                        "2448.8, 4138.91, 6673.93, 15124.4, 42165", \
                        "2448.76, 4138.85, 6673.97, 15124.3, 42165.1", \
                        "2465.68, 4138.79, 6673.88, 15124.3, 42165.2", \
                        "4105.88, 4956.74, 6917.55, 15124, 42165.1", \
                        "12515, 12847.5, 13082.5, 17143.8, 42165" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000564928, 0.000565232, 0.000565095, 0.000565343, 0.000565567", \
                        "0.000563618, 0.000564371, 0.000564759, 0.000565543, 0.000565116", \
                        "0.000561547, 0.000562685, 0.000563508, 0.000564707, 0.000565965", \
                        "0.000559139, 0.000560358, 0.000561451, 0.000563154, 0.000564563", \
                        "0.000556736, 0.000557904, 0.000558987, 0.000560866, 0.000563005" \
                    );
                }
                fall_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000111456, 0.000120217, 0.00012775, 0.000139275, 0.000152034", \
                        "0.000109804, 0.000118854, 0.000126733, 0.000139155, 0.000154067", \
                        "0.000106928, 0.000116459, 0.000124752, 0.000137926, 0.000152803", \
                        "0.000104195, 0.000113134, 0.00012157, 0.000135708, 0.000151642", \
                        "0.000105829, 0.00011206, 0.000118943, 0.000132267, 0.00014935" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000554658, 0.000555097, 0.000555205, 0.000555298, 0.000555617", \
                        "0.000552933, 0.000553956, 0.000554519, 0.000555433, 0.000554916", \
                        "0.000550092, 0.00055167, 0.000552833, 0.000554227, 0.000554665", \
                        "0.000546744, 0.000548453, 0.000549961, 0.000552239, 0.000554013", \
                        "0.000543431, 0.000545079, 0.000546582, 0.000549146, 0.000552054" \
                    );
                }
                fall_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "6.60173e-05, 7.03621e-05, 7.39977e-05, 7.924e-05, 8.46792e-05", \
                        "6.34922e-05, 6.8624e-05, 7.29231e-05, 7.93124e-05, 8.68136e-05", \
                        "5.85493e-05, 6.47396e-05, 6.99482e-05, 7.77041e-05, 8.57123e-05", \
                        "5.29287e-05, 5.89295e-05, 6.46786e-05, 7.41784e-05, 8.40226e-05", \
                        "5.00949e-05, 5.44831e-05, 5.92258e-05, 6.84791e-05, 8.03258e-05" \
                    );
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "0.000529388, 0.000529942, 0.00053011, 0.000529908, 0.000528367", \
                        "0.000527148, 0.000528486, 0.000529264, 0.000530248, 0.000529216", \
                        "0.000523377, 0.000525505, 0.000527073, 0.000528902, 0.000530065", \
                        "0.000518999, 0.000521272, 0.000523285, 0.000526309, 0.000528712", \
                        "0.000515025, 0.000517068, 0.000518981, 0.0005223, 0.000526103" \
                    );
                }
                fall_power (energy_1_3_6_16_48ff) {
                    values ( \
                        "8.48655e-06, 9.51983e-06, 1.00692e-05, 9.99749e-06, 9.18902e-06", \
                        "5.46379e-06, 7.66162e-06, 9.06645e-06, 1.03575e-05, 1.13419e-05", \
                        "-4.67798e-07, 3.04026e-06, 5.65042e-06, 8.6522e-06, 1.04994e-05", \
                        "-7.21194e-06, -3.82944e-06, -5.91063e-07, 4.48792e-06, 8.57493e-06", \
                        "-1.25349e-05, -9.91703e-06, -7.31886e-06, -2.25633e-06, 4.18129e-06" \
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
