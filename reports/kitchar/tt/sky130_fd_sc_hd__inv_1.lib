/* sky130_fd_sc_hd__inv_1__tt_025C_1v80, written by python -m itty_carry.kitchar from build/kitchar/tt/sky130_fd_sc_hd__inv_1.json */
library ("sky130_fd_sc_hd__inv_1__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0046963530;
        leakage_power () {
            when : "!A";
            value : 0.0034448940;
        }
        leakage_power () {
            when : "A";
            value : 0.0059478120;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0024212194;
            rise_capacitance : 0.0024198944;
            fall_capacitance : 0.0024225444;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.0741677000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0248976000, 0.0301690000, 0.0418386000, 0.0677275000, 0.1259700000, 0.2605870000, 0.5692080000", \
                        "0.0302165000, 0.0353761000, 0.0470168000, 0.0731237000, 0.1318550000, 0.2659930000, 0.5741150000", \
                        "0.0439603000, 0.0489614000, 0.0603390000, 0.0863035000, 0.1453430000, 0.2796770000, 0.5886260000", \
                        "0.0681938000, 0.0762949000, 0.0914512000, 0.1182550000, 0.1770520000, 0.3117880000, 0.6211320000", \
                        "0.1076940000, 0.1208000000, 0.1452240000, 0.1861280000, 0.2517920000, 0.3861470000, 0.6954420000", \
                        "0.1739410000, 0.1945800000, 0.2333430000, 0.2992460000, 0.4025810000, 0.5594410000, 0.8677170000", \
                        "0.2935220000, 0.3239920000, 0.3826720000, 0.4858600000, 0.6513480000, 0.9000980000, 1.2679700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0202011000, 0.0270234000, 0.0427369000, 0.0788834000, 0.1619457000, 0.3532790000, 0.7929430000", \
                        "0.0202051000, 0.0270443000, 0.0427616000, 0.0788500000, 0.1620010000, 0.3532520000, 0.7929840000", \
                        "0.0237196000, 0.0291974000, 0.0431950000, 0.0789280000, 0.1619920000, 0.3532530000, 0.7929010000", \
                        "0.0379260000, 0.0435550000, 0.0540160000, 0.0830690000, 0.1620280000, 0.3531500000, 0.7929450000", \
                        "0.0631090000, 0.0711800000, 0.0866990000, 0.1134320000, 0.1755610000, 0.3533310000, 0.7929340000", \
                        "0.1029090000, 0.1169120000, 0.1418470000, 0.1828180000, 0.2488420000, 0.3888330000, 0.7937000000", \
                        "0.1682300000, 0.1896900000, 0.2303600000, 0.2988700000, 0.4026400000, 0.5603800000, 0.8798300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0137074000, 0.0159610000, 0.0209529000, 0.0320693000, 0.0573333000, 0.1159110000, 0.2507240000", \
                        "0.0182609000, 0.0206351000, 0.0256872000, 0.0369529000, 0.0622809000, 0.1204690000, 0.2553440000", \
                        "0.0248093000, 0.0286623000, 0.0358535000, 0.0482671000, 0.0738253000, 0.1319760000, 0.2667780000", \
                        "0.0319970000, 0.0381922000, 0.0496089000, 0.0691578000, 0.1002790000, 0.1588810000, 0.2934980000", \
                        "0.0362322000, 0.0459942000, 0.0644214000, 0.0952365000, 0.1445640000, 0.2200200000, 0.3548840000", \
                        "0.0272254000, 0.0429858000, 0.0718048000, 0.1212930000, 0.1994300000, 0.3180170000, 0.4953800000", \
                        "-0.0225389000, 0.0017995100, 0.0475796000, 0.1258340000, 0.2502190000, 0.4382370000, 0.7168040000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0081063000, 0.0108419000, 0.0171585000, 0.0318055000, 0.0652754000, 0.1427656000, 0.3194000000", \
                        "0.0094791000, 0.0117530000, 0.0174772000, 0.0318316000, 0.0654604000, 0.1428289000, 0.3194680000", \
                        "0.0155889000, 0.0181423000, 0.0228673000, 0.0343880000, 0.0657000000, 0.1427440000, 0.3194660000", \
                        "0.0265590000, 0.0302160000, 0.0375440000, 0.0500920000, 0.0743870000, 0.1435710000, 0.3195550000", \
                        "0.0463350000, 0.0520810000, 0.0630140000, 0.0814280000, 0.1122420000, 0.1666080000, 0.3216380000", \
                        "0.0797830000, 0.0896550000, 0.1066260000, 0.1349580000, 0.1808810000, 0.2527720000, 0.3778210000", \
                        "0.1429900000, 0.1574100000, 0.1844800000, 0.2298500000, 0.3012800000, 0.4103900000, 0.5783400000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0068204444, 0.0069292608, 0.0069976594, 0.0067297269, 0.0077893351, 0.0054119571, 0.0015312663", \
                        "0.0066017775, 0.0066620722, 0.0068480875, 0.0067928552, 0.0066314220, 0.0068701494, 0.0053246521", \
                        "0.0064199003, 0.0065863254, 0.0067159498, 0.0068775869, 0.0069403873, 0.0063276352, 0.0046276185", \
                        "0.0063960520, 0.0064211570, 0.0065524931, 0.0066345446, 0.0066975003, 0.0063068709, 0.0046426582", \
                        "0.0065727505, 0.0066254658, 0.0066388918, 0.0065571736, 0.0065356713, 0.0063083703, 0.0047786853", \
                        "0.0071425893, 0.0071335464, 0.0070475110, 0.0069244029, 0.0067927416, 0.0065542589, 0.0052464811", \
                        "0.0087749532, 0.0086692312, 0.0083894369, 0.0080884237, 0.0077181053, 0.0073256014, 0.0063479034");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0005813925, -0.0004903013, -0.0003248400, 0.0000990239, -0.0008632460, 0.0008949798, 0.0016644217", \
                        "-0.0008108699, -0.0006801004, -0.0005770188, -0.0002745260, -0.0000831537, -0.0007539476, -0.0007576311", \
                        "-0.0010018215, -0.0010092198, -0.0008763061, -0.0006937618, -0.0005444972, -0.0004132159, -0.0005179403", \
                        "-0.0011849310, -0.0011096415, -0.0010431434, -0.0008714437, -0.0006517193, -0.0004562951, -0.0004446517", \
                        "-0.0011057659, -0.0011237133, -0.0011047418, -0.0009900104, -0.0007955184, -0.0006267230, -0.0004851256", \
                        "-0.0005939079, -0.0006974355, -0.0007756445, -0.0008475138, -0.0008305065, -0.0007369188, -0.0005702525", \
                        "0.0010809226, 0.0008619487, 0.0005944494, 0.0001974506, -0.0001749639, -0.0004252605, -0.0004887880");
                }
            }
        }
    }
}
