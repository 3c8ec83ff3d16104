/* hand-written stand-in of the tt Liberty with two cells */
library (agate_tt_025C_0v50) {
    capacitive_load_unit (1, pf);
    operating_conditions (tt_025C_0v50) {
        process : 1;
        voltage : 0.5;
        temperature : 25;
    }
    default_operating_conditions : tt_025C_0v50;

    cell (agate_inv_1) {
        pin (A) {
            direction : input;
            capacitance : 0.00123456;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            max_capacitance : 0.010;
        }
    }

    cell (agate_inv_4) {
        pin (A) {
            direction : input;
            capacitance : 0.005;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            max_capacitance : 0.040;
        }
    }
}
