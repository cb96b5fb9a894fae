library ("sileak_test_plain__tt_125C_1v80") {
    /* estimate's own test library: round values, so that a total names the states it sums */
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
    cell ("sky130_fd_sc_hd__inv_1") {
        cell_leakage_power : 1.5;
        leakage_power () {
            value : 1;
            when : "!A";
        }
        leakage_power () {
            value : 2;
            when : "A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        cell_leakage_power : 6;
        leakage_power () {
            value : 4;
            when : "!A";
        }
        leakage_power () {
            value : 8;
            when : "A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        cell_leakage_power : 60;
        leakage_power () {
            value : 16;
            when : "!A&!B";
        }
        leakage_power () {
            value : 32;
            when : "!A&B";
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
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        /* a disabled three-state state is the larger of its output held at 0 and at vdd */
        cell_leakage_power : 960;
        leakage_power () {
            value : 256;
            when : "!A&!TE_B";
        }
        leakage_power () {
            value : 1024;
            when : "!A&TE_B";
        }
        leakage_power () {
            value : 512;
            when : "A&!TE_B";
        }
        leakage_power () {
            value : 2048;
            when : "A&TE_B";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            capacitance : 0.003;
        }
    }
}
