library ("sileak_sky130_fd_sc_hd_extracted__tt_125C_1v80") {
    /* Leakage and pin capacitance written by sileak char from ngspice runs; no value is copied from a shipped library. Run: sileak char --cells cells/first.txt --netlist build/extracted --netlist-kind extracted --temp 25,85,125 --out build/first/extracted --cache build/simcache --quiet */
    /* Netlist kind: extracted */
    /* Device models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt (include tree of 194 files, SHA-256 c1ed665bb43405d3cdbee9e5fb2eb61ca327813339897637ac7effc5f4f9c991) */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    slew_derate_from_library : 1.0000000000;
    in_place_swap_mode : "match_footprint";
    capacitive_load_unit (1.0000000000, "pf");
    nom_process : 1;
    nom_temperature : 125;
    nom_voltage : 1.8;
    voltage_map ("VSS", 0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    operating_conditions ("tt_125C_1v80") {
        process : 1;
        temperature : 125;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_125C_1v80";
    cell ("sky130_fd_sc_hd__inv_8") {
        /* origin: sileak char; extracted netlist; ngspice runs at 125 C */
        /* netlist: extracted; leakage = power delivered by all sources, per state */
        /* highest-leakage state A (530.5 pW), lowest !A (400.8 pW), ratio 1.324 */
        area : 11.2608;
        cell_leakage_power : 0.4656852935;
        leakage_power () {
            value : 0.4008342018;
            when : "!A";
        }
        leakage_power () {
            value : 0.5305363851;
            when : "A";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.01985059444;
            rise_capacitance : 0.01984866111;
            fall_capacitance : 0.01985252778;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("sky130_fd_sc_hd__nand3_1") {
        /* origin: sileak char; extracted netlist; ngspice runs at 125 C */
        /* netlist: extracted; leakage = power delivered by all sources, per state */
        /* highest-leakage state A&B&C (217.2 pW), lowest !A&!B&!C (28.19 pW), ratio 7.704 */
        area : 5.0048;
        cell_leakage_power : 0.06840459429;
        leakage_power () {
            value : 0.02818740241;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.02907815082;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 0.03338468408;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.06048154477;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 0.04047212877;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.06437425436;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 0.07410738741;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.2171512017;
            when : "A&B&C";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002582761944;
            rise_capacitance : 0.002582933333;
            fall_capacitance : 0.002582590556;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002664675556;
            rise_capacitance : 0.002674735;
            fall_capacitance : 0.002654616111;
        }
        pin ("C") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0025442375;
            rise_capacitance : 0.002555311111;
            fall_capacitance : 0.002533163889;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B) | (!C)";
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
