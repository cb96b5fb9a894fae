library ("sileak_test_overlap__tt_125C_1v80") {
    /* nand2_1 whose states !A and !A&!B both hold at A=0 B=0 */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit (1.0000000000, "pf");
    nom_process : 1;
    nom_temperature : 125;
    nom_voltage : 1.8;
    operating_conditions ("tt_125C_1v80") {
        process : 1;
        temperature : 125;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_125C_1v80";
    cell ("sky130_fd_sc_hd__nand2_1") {
        leakage_power () {
            value : 48;
            when : "!A";
        }
        leakage_power () {
            value : 16;
            when : "!A&!B";
        }
        leakage_power () {
            value : 64;
            when : "A&!B";
        }
        leakage_power () {
            value : 128;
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
