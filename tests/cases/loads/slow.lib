/* hand-written stand-in of the ss Liberty, lower pins and limits than typical.lib */
library (agate_ss_n40C_0v50) {
    capacitive_load_unit (1, pf);
    operating_conditions (ss_n40C_0v50) {
        process : 1;
        voltage : 0.5;
        temperature : -40;
    }
    default_operating_conditions : ss_n40C_0v50;

    cell (agate_inv_1) {
        pin (A) {
            direction : input;
            capacitance : 0.0012;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            max_capacitance : 0.009;
        }
    }

    cell (agate_inv_4) {
        pin (A) {
            direction : input;
            capacitance : 0.0048;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            max_capacitance : 0.036;
        }
    }
}
