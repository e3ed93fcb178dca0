/* ======================================================================
 * block_probe.lib   One-input probe cell for the block flow tests
 * ====================================================================== */

library (block_probe) {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1nW" ;
    capacitive_load_unit (1, pf) ;
    nom_process : 1.0 ;
    nom_temperature : 25.0 ;
    nom_voltage : 1.8 ;

    cell (chelvo_sc__probe_1) {
        area : 1.5984 ;
        pin (A) {
            direction : input ;
            capacitance : 0.001 ;
        }
    }
}
