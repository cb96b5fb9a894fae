library ("sileak_test_corner25__tt_025C_1v80") {
    /* nand2_1 at 25 C */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit (1.0000000000, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    cell ("sky130_fd_sc_hd__nand2_1") {
        leakage_power () {
            value : 1;
            when : "!A&!B";
        }
        leakage_power () {
            value : 2;
            when : "!A&B";
        }
        leakage_power () {
            value : 4;
            when : "A&!B";
        }
        leakage_power () {
            value : 8;
            when : "A&B";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
}
