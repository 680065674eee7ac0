/* Synthetic test library for tests/test_signoff.py.
 * Every number in it is made up for the test (3x3 tables, all values different); none is
 * a characterised value.  Cell and pin names follow sky130_fd_sc_hd so the sign-off checks
 * run on the names ucurve writes.  No wire load: the STA tests time pure cell delays. */
library ("signoff_small") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 0.6000000000;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : "tt_125C_1v80";
    operating_conditions ("tt_125C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 125.00000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 125.00000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("sky130_fd_sc_hd__buf_1") {
        leakage_power () {
            value : 0.021000;
            when : "A";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.017000;
            when : "!A";
            related_pg_pin : "VPWR";
        }
        area : 3.7536;
        cell_leakage_power : 0.019000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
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
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.001691;
            direction : "input";
            fall_capacitance : 0.001652;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001731;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.040000;
            max_transition : 0.600000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.076903, 0.098103, 0.225323", \
                           "0.095328, 0.117683, 0.252043", \
                           "0.171628, 0.199263, 0.366263");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.068464, 0.094482, 0.238062", \
                           "0.092962, 0.119942, 0.269472", \
                           "0.169272, 0.200652, 0.377382");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.025714, 0.049359, 0.166769", \
                           "0.080900, 0.104929, 0.224719", \
                           "0.273710, 0.299500, 0.430170");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.032258, 0.064899, 0.226417", \
                           "0.099010, 0.132113, 0.296487", \
                           "0.320912, 0.356127, 0.533557");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_8") {
        leakage_power () {
            value : 0.093000;
            when : "A";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.118000;
            when : "!A";
            related_pg_pin : "VPWR";
        }
        area : 12.5120;
        cell_leakage_power : 0.105500;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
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
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.016870;
            direction : "input";
            fall_capacitance : 0.016330;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.017410;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.040000;
            max_transition : 0.600000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.013114, 0.020824, 0.062734", \
                           "0.033349, 0.042214, 0.091264", \
                           "0.113959, 0.128104, 0.209794");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.018565, 0.029553, 0.078303", \
                           "0.045083, 0.057033, 0.111733", \
                           "0.126663, 0.143013, 0.224913");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.025966, 0.037661, 0.079281", \
                           "0.082261, 0.094341, 0.138341", \
                           "0.276181, 0.290021, 0.344901");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.032090, 0.048161, 0.105329", \
                           "0.099952, 0.116485, 0.176509", \
                           "0.322964, 0.341609, 0.414689");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        leakage_power () {
            value : 0.004100;
            when : "!A&!B";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.006300;
            when : "!A&B";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.005200;
            when : "A&!B";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.022700;
            when : "A&B";
            related_pg_pin : "VPWR";
        }
        area : 3.7536;
        cell_leakage_power : 0.009575;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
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
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.002332;
            direction : "input";
            fall_capacitance : 0.002291;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002374;
        }
        pin ("B") {
            capacitance : 0.002308;
            direction : "input";
            fall_capacitance : 0.002205;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002412;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            max_capacitance : 0.040000;
            max_transition : 0.600000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.044340, 0.071725, 0.233345", \
                           "0.066385, 0.094925, 0.263685", \
                           "0.151305, 0.185125, 0.386525");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.040017, 0.072824, 0.254544", \
                           "0.068554, 0.102324, 0.289994", \
                           "0.155404, 0.193574, 0.408444");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.028897, 0.058122, 0.206192", \
                           "0.086302, 0.115912, 0.266362", \
                           "0.281332, 0.312702, 0.474032");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.035606, 0.075642, 0.279040", \
                           "0.104578, 0.145076, 0.351330", \
                           "0.328700, 0.371310, 0.590620");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.047856, 0.076107, 0.241156", \
                           "0.071712, 0.101117, 0.273307", \
                           "0.160941, 0.195627, 0.400456");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.043568, 0.077296, 0.262786", \
                           "0.074126, 0.108816, 0.300256", \
                           "0.166246, 0.205336, 0.423976");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.030308, 0.060343, 0.211503", \
                           "0.088823, 0.119243, 0.272783", \
                           "0.284963, 0.317143, 0.481563");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.037032, 0.078043, 0.285551", \
                           "0.107114, 0.148587, 0.358951", \
                           "0.332346, 0.375931, 0.599351");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__xor2_1") {
        leakage_power () {
            value : 0.003400;
            when : "!A&B";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.009100;
            when : "!A&!B";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.002700;
            when : "A&B";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.001800;
            when : "A&!B";
            related_pg_pin : "VPWR";
        }
        area : 8.7584;
        cell_leakage_power : 0.004250;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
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
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.004363;
            direction : "input";
            fall_capacitance : 0.004189;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.004537;
        }
        pin ("B") {
            capacitance : 0.004338;
            direction : "input";
            fall_capacitance : 0.004163;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.004512;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            max_capacitance : 0.040000;
            max_transition : 0.600000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.101138, 0.138668, 0.359168", \
                           "0.126803, 0.165488, 0.393128", \
                           "0.220343, 0.264308, 0.524588");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.091969, 0.135967, 0.383027", \
                           "0.124547, 0.169507, 0.422517", \
                           "0.221937, 0.271297, 0.551507");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.032400, 0.070725, 0.271215", \
                           "0.092025, 0.130735, 0.333605", \
                           "0.289275, 0.329745, 0.543495");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.039393, 0.091665, 0.366862", \
                           "0.110586, 0.163318, 0.441373", \
                           "0.336928, 0.391773, 0.682883");
                }
                sdf_cond : "B == 1'b0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.095744, 0.135129, 0.365179", \
                           "0.123219, 0.163759, 0.400949", \
                           "0.221069, 0.266889, 0.536719");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.113621, 0.159638, 0.417268", \
                           "0.148218, 0.195198, 0.458778", \
                           "0.250878, 0.302258, 0.593038");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.033891, 0.073906, 0.282926", \
                           "0.094626, 0.135026, 0.346426", \
                           "0.292986, 0.335146, 0.557426");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.040930, 0.095386, 0.382174", \
                           "0.113232, 0.168150, 0.457794", \
                           "0.340684, 0.397714, 0.700414");
                }
                sdf_cond : "B == 1'b1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.106125, 0.144890, 0.369190", \
                           "0.135410, 0.175330, 0.406770", \
                           "0.237570, 0.282770, 0.546850");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.096022, 0.141310, 0.392510", \
                           "0.132640, 0.178890, 0.436040", \
                           "0.240569, 0.291220, 0.575570");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.035182, 0.074687, 0.278637", \
                           "0.097027, 0.136917, 0.343247", \
                           "0.296497, 0.338147, 0.555357");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.042191, 0.095807, 0.375485", \
                           "0.115603, 0.169681, 0.452215", \
                           "0.344165, 0.400355, 0.695945");
                }
                sdf_cond : "A == 1'b0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.098732, 0.139352, 0.373202", \
                           "0.129827, 0.171602, 0.412592", \
                           "0.236297, 0.283352, 0.556982");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.118673, 0.165981, 0.427751", \
                           "0.157311, 0.205581, 0.473301", \
                           "0.270511, 0.323181, 0.618101");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.036674, 0.077869, 0.290349", \
                           "0.099629, 0.141209, 0.356069", \
                           "0.300209, 0.343549, 0.569289");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.010000, 0.080000, 0.400000");
                    index_2("0.000500, 0.006000, 0.040000");
                    values("0.043727, 0.099528, 0.390796", \
                           "0.118249, 0.174512, 0.468636", \
                           "0.347921, 0.406296, 0.713476");
                }
                sdf_cond : "A == 1'b1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
            }
        }
    }
}
