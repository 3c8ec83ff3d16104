/* Test case: a timing group names a related pin that the cell lacks,
   which OpenSTA reads with a warning */
library (warned) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    cell (warned_inv) {
        area : 1;
        pin (A) {
            direction : input;
            capacitance : 0.001;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "B";
                cell_rise (scalar) { values ("1"); }
                cell_fall (scalar) { values ("1"); }
                rise_transition (scalar) { values ("1"); }
                fall_transition (scalar) { values ("1"); }
            }
        }
    }
}
