/* agate_ss_n40C_0v50.lib, written by agate.characterize from the netlists
   that signoff extract writes. Rebuild it with make liberty; never edit it.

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
   the whole edge, divided by VDD, the greatest over the pin's arcs.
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

    lu_table_template (delay_48ff) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1000, 3000, 9000, 27000, 81000");
        index_2 ("0.001, 0.003, 0.006, 0.016, 0.048");
    }

    power_lut_template (energy_48ff) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1000, 3000, 9000, 27000, 81000");
        index_2 ("0.001, 0.003, 0.006, 0.016, 0.048");
    }

    lu_table_template (delay_192ff) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1000, 3000, 9000, 27000, 81000");
        index_2 ("0.003, 0.006, 0.024, 0.064, 0.192");
    }

    power_lut_template (energy_192ff) {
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
            capacitance : 0.00139751;
            rise_capacitance : 0.00139788;
            fall_capacitance : 0.00139715;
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
                cell_rise (delay_48ff) {
                    values ( \
                        "2608.02, 4199.69, 6578.27, 14494.5, 39799.2", \
                        "3909.27, 5503.98, 7885.37, 15808.1, 41131", \
                        "7831.36, 9423.73, 11806.5, 19733.8, 45076.7", \
                        "18156.8, 21002, 23590.7, 31512.5, 56861.3", \
                        "40027.7, 47911.5, 54897.2, 66882, 92215.7" \
                    );
                }
                rise_transition (delay_48ff) {
                    values ( \
                        "2538.9, 4901.55, 8445.55, 20259.3, 58063.3", \
                        "2538.91, 4901.63, 8445.62, 20259.3, 58063.1", \
                        "2847.53, 4920.95, 8445.7, 20259.3, 58063.3", \
                        "6678.65, 7398.65, 9548.29, 20259.4, 58062.9", \
                        "18858, 20396.5, 21561.3, 25776.2, 58075.8" \
                    );
                }
                cell_fall (delay_48ff) {
                    values ( \
                        "2129.28, 3265.29, 4961, 10601.5, 28636.3", \
                        "3580.52, 4720.83, 6420.76, 12070.5, 30102.7", \
                        "7954.6, 9095.26, 10798.2, 16455.6, 34524.3", \
                        "20540.9, 22232.5, 23947.9, 29607.9, 47690.2", \
                        "52424, 57550.9, 61878.6, 69086.7, 87171.9" \
                    );
                }
                fall_transition (delay_48ff) {
                    values ( \
                        "1815.47, 3505.56, 6040.67, 14491, 41532", \
                        "1815.48, 3505.52, 6040.65, 14491, 41532.2", \
                        "1906.9, 3505.55, 6040.67, 14490.9, 41531.9", \
                        "4041.42, 4614.85, 6404.18, 14490.7, 41532.2", \
                        "12416.5, 12856.3, 13119.2, 16734.4, 41531.7" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_48ff) {
                    values ( \
                        "0.000341309, 0.000341999, 0.000342043, 0.000341251, 0.00033644", \
                        "0.000339134, 0.000340744, 0.000341428, 0.000341856, 0.000340089", \
                        "0.000335714, 0.000338083, 0.000339648, 0.000341171, 0.000340689", \
                        "0.000332072, 0.000334482, 0.000336411, 0.000339094, 0.000340738", \
                        "0.000328928, 0.000331043, 0.000332842, 0.000335775, 0.000338833" \
                    );
                }
                fall_power (energy_48ff) {
                    values ( \
                        "-3.96671e-06, -2.64238e-06, -2.06565e-06, -1.82761e-06, -2.80981e-06", \
                        "-7.5599e-06, -5.0117e-06, -3.48117e-06, -2.20008e-06, -1.31482e-06", \
                        "-1.23467e-05, -9.23016e-06, -6.86645e-06, -4.01506e-06, -2.25567e-06", \
                        "-1.68356e-05, -1.40089e-05, -1.15814e-05, -7.69321e-06, -4.11448e-06", \
                        "-2.0536e-05, -1.81708e-05, -1.60889e-05, -1.24631e-05, -7.85837e-06" \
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
            capacitance : 0.00503713;
            rise_capacitance : 0.0050567;
            fall_capacitance : 0.00501756;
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
                cell_rise (delay_192ff) {
                    values ( \
                        "2045.67, 2645.7, 6201.74, 14072.7, 39426.3", \
                        "3346.63, 3948.79, 7521.37, 15416.5, 40575.3", \
                        "7249.16, 7871.45, 11446.6, 19360.8, 44626.6", \
                        "16566.6, 18257.8, 23233.5, 31150.5, 56466.3", \
                        "35667.8, 40320.1, 54046, 66504.3, 91847.8" \
                    );
                }
                rise_transition (delay_192ff) {
                    values ( \
                        "1725.56, 2611.48, 7927.44, 19740.8, 57542.9", \
                        "1725.56, 2611.65, 7927.7, 19740.8, 57544.9", \
                        "2306.8, 2910.61, 7927.19, 19741, 57539.8", \
                        "6346.16, 6729.41, 9187.08, 19741.9, 57542.6", \
                        "17975.1, 18973.5, 21463.3, 25494.2, 57579" \
                    );
                }
                cell_fall (delay_192ff) {
                    values ( \
                        "1723.21, 2150.96, 4674.1, 10252.2, 28352.6", \
                        "3174.23, 3605.06, 6152.14, 11767.2, 29561.9", \
                        "7551.01, 7980.5, 10536.1, 16170.4, 34139.9", \
                        "19555.7, 20595.8, 23689.4, 29341.7, 47369.3", \
                        "49429.1, 52599.7, 61353.9, 68828.6, 86892.1" \
                    );
                }
                fall_transition (delay_192ff) {
                    values ( \
                        "1234.39, 1868.03, 5670.6, 14121.5, 41160.1", \
                        "1234.3, 1867.96, 5670.25, 14121, 41161.8", \
                        "1463.35, 1956.94, 5670.91, 14120, 41157.4", \
                        "3931.05, 4077.7, 6114.61, 14121.3, 41160.4", \
                        "12171.3, 12505.4, 13125.5, 16501.7, 41159.6" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_192ff) {
                    values ( \
                        "0.00109485, 0.00109674, 0.00108978, 0.00110975, 0.00112009", \
                        "0.00108453, 0.00108931, 0.00109523, 0.00109379, 0.00110809", \
                        "0.00107071, 0.00107689, 0.00108943, 0.00108524, 0.00107974", \
                        "0.00105724, 0.00106321, 0.00107782, 0.00108544, 0.00106568", \
                        "0.0010464, 0.00105119, 0.00106525, 0.00107517, 0.00107802" \
                    );
                }
                fall_power (energy_192ff) {
                    values ( \
                        "-0.000201439, -0.000197034, -0.00019201, -0.000195423, -0.000210285", \
                        "-0.000217573, -0.000209897, -0.000195968, -0.000191307, -0.000195213", \
                        "-0.000235709, -0.000228261, -0.000209019, -0.000197857, -0.000191346", \
                        "-0.000251821, -0.000245267, -0.000227004, -0.000211627, -0.00019792", \
                        "-0.000264651, -0.000259351, -0.000243898, -0.000229655, -0.000212003" \
                    );
                }
            }
        }
    }

    cell (agate_nand3_1) {
        area : 5.474;
        cell_leakage_power : 3.3529e-08;
        leakage_power () {
            when : "!A & !B & !C";
            value : 1.98409e-08;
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
            capacitance : 0.00151274;
            rise_capacitance : 0.00151379;
            fall_capacitance : 0.00151168;
            max_transition : 81000;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (B) {
            direction : input;
            capacitance : 0.00143627;
            rise_capacitance : 0.00145176;
            fall_capacitance : 0.00142077;
            max_transition : 81000;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (C) {
            direction : input;
            capacitance : 0.00136406;
            rise_capacitance : 0.00138183;
            fall_capacitance : 0.0013463;
            max_transition : 81000;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B&C)";
            max_capacitance : 0.019026;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_48ff) {
                    values ( \
                        "10357.3, 15844.5, 24052, 51373.4, 138743", \
                        "11666.2, 17172.2, 25392.9, 52731.4, 140126", \
                        "15635.6, 21159.2, 29399.9, 56768, 144199", \
                        "27724.8, 33239.3, 41484.7, 68882.1, 156356", \
                        "63747, 69737.9, 77954.7, 105332, 192833" \
                    );
                }
                rise_transition (delay_48ff) {
                    values ( \
                        "11782.6, 19307.6, 30595.1, 68220.2, 188620", \
                        "11782.5, 19307.5, 30595.1, 68220.2, 188620", \
                        "11782.2, 19307.3, 30594.9, 68220.1, 188620", \
                        "11787.4, 19306.7, 30594.6, 68219.9, 188620", \
                        "17340.7, 21893.9, 31193.8, 68219.5, 188620" \
                    );
                }
                cell_fall (delay_48ff) {
                    values ( \
                        "6575.88, 9879.51, 14828.5, 31312.8, 84022.8", \
                        "7801.06, 11112, 16066.2, 32559.9, 85310.3", \
                        "11508.7, 14828.6, 19790.1, 36293.5, 89059.2", \
                        "22794, 26068.7, 31011, 47503.8, 100271", \
                        "53933.1, 59184.1, 65032.7, 81334, 133964" \
                    );
                }
                fall_transition (delay_48ff) {
                    values ( \
                        "6609.26, 10808.6, 17107.2, 38102.5, 105287", \
                        "6609.36, 10808.6, 17107.3, 38102.5, 105287", \
                        "6609.66, 10808.8, 17107.4, 38102.6, 105287", \
                        "7233.39, 10947.1, 17107.5, 38102.7, 105287", \
                        "14778.3, 16890.1, 20525.9, 38446, 105287" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_48ff) {
                    values ( \
                        "11199.4, 16744.8, 25012.3, 52442.7, 139950", \
                        "12519.8, 18076.1, 26352, 53795.5, 141325", \
                        "16514.5, 22084.4, 30373.4, 57837.3, 145400", \
                        "28619.9, 34189.7, 42485.9, 69971.6, 157565", \
                        "64956.5, 70702.8, 78974.3, 106451, 194064" \
                    );
                }
                rise_transition (delay_48ff) {
                    values ( \
                        "12390.3, 19963.5, 31300.5, 69023, 189565", \
                        "12390.2, 19963.4, 31300.5, 69023, 189565", \
                        "12389.9, 19963.2, 31300.4, 69022.9, 189565", \
                        "12388.5, 19962.7, 31300.1, 69022.8, 189565", \
                        "16794.4, 21964.2, 31695.8, 69022.3, 189565" \
                    );
                }
                cell_fall (delay_48ff) {
                    values ( \
                        "7517.99, 10816.9, 15763.2, 32243.9, 84947.8", \
                        "8847.91, 12149.3, 17097.7, 33585.3, 86326.6", \
                        "12900.1, 16205.6, 21157.3, 37650.1, 90409", \
                        "25081.6, 28393.2, 33351.8, 49853.1, 102621", \
                        "59963.6, 64499.8, 69744.3, 86294.5, 139094" \
                    );
                }
                fall_transition (delay_48ff) {
                    values ( \
                        "6609.27, 10808.6, 17107.3, 38102.5, 105287", \
                        "6609.36, 10808.6, 17107.3, 38102.5, 105287", \
                        "6609.66, 10808.8, 17107.4, 38102.6, 105287", \
                        "6664.43, 10807.8, 17107.7, 38102.7, 105287", \
                        "11125.2, 13768.8, 18504.5, 38102.1, 105287" \
                    );
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_48ff) {
                    values ( \
                        "11810.3, 17424.6, 25760, 53312.1, 140976", \
                        "13136.9, 18756.7, 27096.7, 54659, 142343", \
                        "17151.8, 22780.7, 31129.2, 58704.6, 146417", \
                        "29275, 34908, 43263.6, 70855.2, 158590", \
                        "65803.6, 71447.2, 79769.3, 107357, 195107" \
                    );
                }
                rise_transition (delay_48ff) {
                    values ( \
                        "12828.2, 20434, 31803.7, 69591.3, 190238", \
                        "12828.1, 20434, 31803.6, 69591.3, 190238", \
                        "12827.8, 20433.8, 31803.5, 69591.2, 190238", \
                        "12820.3, 20433, 31803.1, 69591.1, 190238", \
                        "16371.1, 21965.9, 32034.4, 69590.6, 190237" \
                    );
                }
                cell_fall (delay_48ff) {
                    values ( \
                        "7832.32, 11130.2, 16074.8, 32550.5, 85267.2", \
                        "9292.41, 12592.6, 17540, 34025.9, 86761.7", \
                        "13636.9, 16940.5, 21890.8, 38381.7, 91135.9", \
                        "26204.1, 29510.9, 34465.9, 50963.2, 103728", \
                        "62035.8, 66083.2, 71131.7, 87662.3, 140451" \
                    );
                }
                fall_transition (delay_48ff) {
                    values ( \
                        "6609.27, 10808.6, 17107.2, 38102.5, 105287", \
                        "6609.37, 10808.6, 17107.3, 38102.5, 105287", \
                        "6609.66, 10808.8, 17107.4, 38102.6, 105287", \
                        "6608.58, 10807.8, 17107.7, 38102.7, 105287", \
                        "9455.5, 12582.5, 17864.7, 38102, 105287" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_48ff) {
                    values ( \
                        "0.000434149, 0.000434923, 0.000435287, 0.000435582, 0.000435229", \
                        "0.000431738, 0.000433553, 0.000434566, 0.000435607, 0.000435379", \
                        "0.000426728, 0.000429592, 0.000431796, 0.000434317, 0.000435328", \
                        "0.000421036, 0.000423801, 0.000426449, 0.000430695, 0.000434027", \
                        "0.000416107, 0.000418466, 0.000420755, 0.000424975, 0.000430272" \
                    );
                }
                fall_power (energy_48ff) {
                    values ( \
                        "0.000164443, 0.000164713, 0.000164853, 0.000164672, 0.000163451", \
                        "0.000163176, 0.000163935, 0.000164467, 0.000164794, 0.000165185", \
                        "0.00016023, 0.000161877, 0.000162984, 0.000164144, 0.000164773", \
                        "0.000155347, 0.00015771, 0.00015981, 0.000162367, 0.000164069", \
                        "0.000150466, 0.000152698, 0.000154862, 0.000158563, 0.000162173" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_48ff) {
                    values ( \
                        "0.000485419, 0.000490098, 0.000494057, 0.000500508, 0.000507831", \
                        "0.000483864, 0.000489033, 0.000493337, 0.000500283, 0.000507581", \
                        "0.000480873, 0.000486562, 0.000491511, 0.000499342, 0.00050758", \
                        "0.000477572, 0.000482986, 0.0004882, 0.000497006, 0.000506779", \
                        "0.000476342, 0.000480507, 0.000484981, 0.000493492, 0.000504425" \
                    );
                }
                fall_power (energy_48ff) {
                    values ( \
                        "0.000165991, 0.000166084, 0.000166131, 0.000165892, 0.000164754", \
                        "0.000165526, 0.000165793, 0.000166034, 0.00016611, 0.000166415", \
                        "0.000164456, 0.000165043, 0.000165416, 0.000165841, 0.000166069", \
                        "0.000162454, 0.000163322, 0.000164228, 0.000165185, 0.000165813", \
                        "0.000160563, 0.000161367, 0.000162181, 0.000163615, 0.000165083" \
                    );
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power (energy_48ff) {
                    values ( \
                        "0.000526619, 0.000536038, 0.000544127, 0.000557418, 0.000573031", \
                        "0.000525639, 0.000535123, 0.000543312, 0.000556898, 0.000572431", \
                        "0.000524303, 0.000533767, 0.000542246, 0.000556227, 0.00057243", \
                        "0.000523417, 0.000532216, 0.000540575, 0.000554961, 0.000572079", \
                        "0.000526083, 0.000532532, 0.000539641, 0.000553242, 0.000570875" \
                    );
                }
                fall_power (energy_48ff) {
                    values ( \
                        "0.000163592, 0.000163659, 0.000163689, 0.000163432, 0.000162038", \
                        "0.000163239, 0.000163442, 0.000163644, 0.000163685, 0.000163834", \
                        "0.00016242, 0.000162863, 0.000163161, 0.000163462, 0.000163714", \
                        "0.000160824, 0.0001615, 0.000162233, 0.00016297, 0.000163489", \
                        "0.000159362, 0.000160009, 0.000160612, 0.000161724, 0.000162885" \
                    );
                }
            }
        }
    }

    cell (agate_nor3_1) {
        area : 4.3792;
        cell_leakage_power : 1.11727e-07;
        leakage_power () {
            when : "!A & !B & !C";
            value : 7.34005e-08;
        }
        leakage_power () {
            when : "!A & !B & C";
            value : 2.50993e-07;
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
            capacitance : 0.00130033;
            rise_capacitance : 0.00129601;
            fall_capacitance : 0.00130465;
            max_transition : 81000;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (B) {
            direction : input;
            capacitance : 0.00144127;
            rise_capacitance : 0.00143637;
            fall_capacitance : 0.00144616;
            max_transition : 81000;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (C) {
            direction : input;
            capacitance : 0.00144258;
            rise_capacitance : 0.00144259;
            fall_capacitance : 0.00144258;
            max_transition : 81000;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (Y) {
            direction : output;
            function : "!(A|B|C)";
            max_capacitance : 0.0219242;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_48ff) {
                    values ( \
                        "11962.4, 17264.4, 25209.5, 51679.1, 136355", \
                        "13255.4, 18565.9, 26517.2, 52997.8, 137705", \
                        "17127.4, 22447.5, 30407.9, 56901.8, 141623", \
                        "28149.4, 33471.9, 41438, 67947.3, 152689", \
                        "58566.4, 65035.8, 73178.3, 99747.4, 184533" \
                    );
                }
                rise_transition (delay_48ff) {
                    values ( \
                        "9878.45, 16646, 26797.1, 60633.8, 168911", \
                        "9878.47, 16646, 26797.1, 60633.8, 168911", \
                        "9878.55, 16646, 26797.1, 60633.9, 168911", \
                        "9878.95, 16646.2, 26797.2, 60633.9, 168911", \
                        "13906.4, 19141.3, 27843.4, 60634, 168911" \
                    );
                }
                cell_fall (delay_48ff) {
                    values ( \
                        "2776.7, 3953.95, 5689.87, 11399.2, 29515.3", \
                        "4233.22, 5412.57, 7151.06, 12868.1, 30980.8", \
                        "8615.23, 9791.69, 11532.1, 17255.4, 35403", \
                        "21723.7, 22969.3, 24690.4, 30411.2, 48571.8", \
                        "56370.4, 59896.2, 63345.1, 69903.6, 88056.8" \
                    );
                }
                fall_transition (delay_48ff) {
                    values ( \
                        "2713.59, 4418.85, 6967.9, 15445, 42529.6", \
                        "2709.35, 4417.63, 6967.6, 15445, 42529.7", \
                        "2677.34, 4404.98, 6964.48, 15444.8, 42529.3", \
                        "3872.53, 4960.05, 7088.92, 15441.9, 42529.3", \
                        "11265.8, 12016.8, 12553.3, 17185, 42528.7" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_48ff) {
                    values ( \
                        "11227, 16532.6, 24479.9, 50953.3, 135629", \
                        "12356.8, 17673.5, 25628.7, 52113.3, 136823", \
                        "15861.9, 21190.8, 29158.5, 55660, 140387", \
                        "26497.9, 31834.8, 39811.4, 66334.8, 151087", \
                        "55991.2, 63219.4, 71617.5, 98236.7, 183053" \
                    );
                }
                rise_transition (delay_48ff) {
                    values ( \
                        "9878.44, 16646, 26797.1, 60633.8, 168911", \
                        "9878.47, 16646, 26797.1, 60633.8, 168911", \
                        "9878.55, 16646, 26797.1, 60633.8, 168911", \
                        "9954.03, 16646.2, 26797.2, 60633.8, 168911", \
                        "16383, 20821.2, 28672.4, 60634, 168911" \
                    );
                }
                cell_fall (delay_48ff) {
                    values ( \
                        "2741.92, 3896.47, 5610.77, 11283.2, 29355.5", \
                        "4196.19, 5354.32, 7072.04, 12752.8, 30821.7", \
                        "8568.11, 9728.79, 11450.7, 17139.1, 35243.7", \
                        "21606.9, 22884, 24598.1, 30291.6, 48411.1", \
                        "55812.3, 59539.5, 63115.2, 69768.9, 87892.5" \
                    );
                }
                fall_transition (delay_48ff) {
                    values ( \
                        "2593.89, 4291.96, 6835.37, 15302.8, 42371.2", \
                        "2593.64, 4291.91, 6835.33, 15303, 42370.9", \
                        "2584.95, 4289.76, 6835.18, 15302.7, 42371", \
                        "3917.53, 4932.92, 7006.1, 15302.8, 42370.9", \
                        "11706.9, 12319, 12743.8, 17158, 42371.2" \
                    );
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_48ff) {
                    values ( \
                        "9292.17, 14604.2, 22555.1, 49032, 133710", \
                        "10279.5, 15608.3, 23570.5, 50062.1, 134777", \
                        "13294.8, 18632.3, 26606.6, 53117.3, 137852", \
                        "22699, 27911.8, 35825.8, 62298.2, 147031", \
                        "46880.2, 55165.9, 64308.5, 90271.4, 174698" \
                    );
                }
                rise_transition (delay_48ff) {
                    values ( \
                        "9878.44, 16646, 26797.1, 60633.8, 168911", \
                        "9878.46, 16646, 26797.1, 60633.8, 168911", \
                        "9877.99, 16646, 26797.1, 60633.8, 168911", \
                        "10900.5, 16851.3, 26795.6, 60633.8, 168911", \
                        "22209.7, 25714.7, 31724, 61027.4, 168911" \
                    );
                }
                cell_fall (delay_48ff) {
                    values ( \
                        "2586.21, 3721.04, 5416.69, 11057.5, 29092.8", \
                        "4039.61, 5178.86, 6878.52, 12528.2, 30560.7", \
                        "8409.42, 9552.05, 11256.2, 16914.3, 34983.2", \
                        "21332.4, 22696.4, 24400.5, 30065.3, 48149.4", \
                        "54794.7, 58909, 62713.5, 69536.8, 87628.7" \
                    );
                }
                fall_transition (delay_48ff) {
                    values ( \
                        "2449.06, 4139.17, 6674.18, 15124.7, 42165.3", \
                        "2449.05, 4139.13, 6674.23, 15124.5, 42165.4", \
                        "2466.13, 4139.11, 6674.19, 15124.6, 42165.5", \
                        "4106.91, 4957.6, 6918.25, 15124.4, 42165.4", \
                        "12516.7, 12849.1, 13084.6, 17145.3, 42165.2" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_48ff) {
                    values ( \
                        "0.000564758, 0.000565137, 0.00056528, 0.000565443, 0.000565567", \
                        "0.000563638, 0.000564401, 0.000564764, 0.000565198, 0.000565117", \
                        "0.000561612, 0.00056278, 0.000563648, 0.000564627, 0.000565516", \
                        "0.000559114, 0.000560403, 0.000561521, 0.000563199, 0.000564463", \
                        "0.000556586, 0.000557814, 0.000558942, 0.000560891, 0.000563005" \
                    );
                }
                fall_power (energy_48ff) {
                    values ( \
                        "0.000111037, 0.000119698, 0.000127125, 0.000138896, 0.000151595", \
                        "0.00010948, 0.000118486, 0.000126294, 0.000138547, 0.000152967", \
                        "0.000106606, 0.00011611, 0.000124391, 0.000137488, 0.000152159", \
                        "0.000103867, 0.000112797, 0.000121217, 0.000135298, 0.000151168", \
                        "0.000105536, 0.000111756, 0.000118609, 0.000131903, 0.000148896" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_48ff) {
                    values ( \
                        "0.000554398, 0.000554852, 0.000555075, 0.000555428, 0.000555667", \
                        "0.000552858, 0.000553841, 0.000554359, 0.000554948, 0.000554767", \
                        "0.000550082, 0.000551655, 0.000552813, 0.000554082, 0.000554166", \
                        "0.000546709, 0.000548443, 0.000549951, 0.000552214, 0.000553913", \
                        "0.000543326, 0.000544994, 0.000546522, 0.000549121, 0.000552005" \
                    );
                }
                fall_power (energy_48ff) {
                    values ( \
                        "6.55893e-05, 6.98696e-05, 7.34307e-05, 7.89085e-05, 8.43167e-05", \
                        "6.31652e-05, 6.8263e-05, 7.25056e-05, 7.87554e-05, 8.59481e-05", \
                        "5.82348e-05, 6.44181e-05, 6.96142e-05, 7.73106e-05, 8.51558e-05", \
                        "5.26252e-05, 5.8629e-05, 6.43751e-05, 7.38374e-05, 8.36211e-05", \
                        "4.98388e-05, 5.42171e-05, 5.89358e-05, 6.81731e-05, 7.99668e-05" \
                    );
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power (energy_48ff) {
                    values ( \
                        "0.000529103, 0.000529637, 0.000529865, 0.000529923, 0.000528417", \
                        "0.000527028, 0.000528316, 0.000529009, 0.000529698, 0.000529066", \
                        "0.000523327, 0.000525435, 0.000526973, 0.000528702, 0.000529565", \
                        "0.000518929, 0.000521232, 0.00052324, 0.000526224, 0.000528513", \
                        "0.000514915, 0.000516988, 0.000518906, 0.000522255, 0.000526004" \
                    );
                }
                fall_power (energy_48ff) {
                    values ( \
                        "8.14374e-06, 9.11962e-06, 9.5985e-06, 9.80901e-06, 9.00142e-06", \
                        "5.21433e-06, 7.37871e-06, 8.74374e-06, 9.91955e-06, 1.07386e-05", \
                        "-6.97017e-07, 2.81558e-06, 5.41995e-06, 8.36546e-06, 1.00844e-05", \
                        "-7.43165e-06, -4.04487e-06, -8.02081e-07, 4.2614e-06, 8.29883e-06", \
                        "-1.26976e-05, -1.00952e-05, -7.52265e-06, -2.46125e-06, 3.95761e-06" \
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
