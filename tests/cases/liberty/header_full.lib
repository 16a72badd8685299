/* --------------------------------------------------------------------------
   header_full.lib   complete small Liberty header with one cell
   -------------------------------------------------------------------------- */

library ("case_full") {
    define(sim_opt,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1pW";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "ff");
    default_max_transition : 900.0;
    default_arc_mode : "worst_edges";
    default_operating_conditions : "case_typ";
    operating_conditions ("case_typ") {
        voltage : 1.50;
        process : 1.0;
        temperature : 30.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("constraint_2_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2");
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("wave_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("wave_template") {
        index_1("10.0, 100.0");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 6.25, 12.5", \
            "0.0, 62.5, 125.0");
    }
    voltage_map("VPWR", 1.50);
    voltage_map("VGND", 0.0);
    driver_model : "ramp";
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 10.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_fall : 90.0;
    slew_upper_threshold_pct_rise : 90.0;

    cell ("case_buf_1") {
        area : 4.0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 1.5;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 100.0;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
