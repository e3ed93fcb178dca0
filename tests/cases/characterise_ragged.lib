/* ======================================================================
 * characterise_ragged.lib   Inverter delay table with a short row
 * ====================================================================== */

library ("chelvo_sc__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");

    cell ("chelvo_sc__inv_1") {
        pin ("A") {
            direction : input;
            capacitance : 0.0016;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00547723, 0.06");
                    values ("0.021, 0.034, 0.21", \
                            "0.035, 0.061", \
                            "0.12, 0.15, 0.33");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00547723, 0.06");
                    values ("0.018, 0.029, 0.17", \
                            "0.031, 0.052, 0.2", \
                            "0.1, 0.13, 0.28");
                }
            }
        }
    }
}
