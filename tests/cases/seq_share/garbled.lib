library ("small_test") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 100.00000000;
    nom_voltage : 2.0000000000;
    /* a comment { with a brace } */
    cell ("sky130_fd_sc_hd__or2_0") {
        cell_leakage_power : 4.0000000000;
        pin ("A") {
            capacitance : 0.0015;
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0000000000, 0.2000000000");
                    values("0.2000000000, 0.4000000000");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0000000000, 0.2000000000");
                    values("0.5000000000, 0.5000000000");
                }
            }
        }
        pin ("B") {
            capacitance : 0.0015;
            direction : "input";
            internal_power () {
                when : "A";
                rise_power ("power_inputs_1") {
                    index_1("0.0000000000, 0.2000000000");
                    values("-0.1000000000, -0.1000000000");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0000000000, 0.2000000000");
                    values("0.2000000000, 0.2000000000");
                }
            }
            internal_power () {
 