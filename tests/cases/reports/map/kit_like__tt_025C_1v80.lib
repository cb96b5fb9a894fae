library ("kit_like__tt_025C_1v80") {
    /* a kit-like library written for the tests of scripts/report_map.py */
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
        area : 3.75;
        cell_leakage_power : 0.28;
        leakage_power () {
            value : 0.01;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.01;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.1;
            when : "A&!B";
        }
        leakage_power () {
            value : 1;
            when : "A&B";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
        }
    }
    cell ("sky130_fd_sc_hd__nor2_1") {
        area : 3.75;
        cell_leakage_power : 0.03025;
        leakage_power () {
            value : 0.1;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.001;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.01;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.01;
            when : "A&B";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A|B)";
        }
    }
}
