/* Two inverters with round leakage values, in the layout of the kit's hd libraries */
library ("test_ss_100C_1v60") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        process : 1.0;
        temperature : 100;
        voltage : 1.6;
    }
    voltage_map("VPWR", 1.6000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VNB", 0.0000000000);
    cell ("sky130_fd_sc_hd__inv_2") {
        leakage_power () {
            value : 0.2000000000;
            when : "A";
        }
        leakage_power () {
            value : 0.0200000000;
            when : "!A";
        }
        cell_leakage_power : 0.1100000000;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        /* { a brace in a comment } */
        leakage_power () {
            value : 0.1000000000;
            when : "A";
        }
        leakage_power () {
            value : 0.0100000000;
            when : "!A";
        }
        cell_leakage_power : 0.0550000000;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
