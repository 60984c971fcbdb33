/* sky130_fd_sc_hd__buf_2__tt_025C_1v80, written by python -m itty_carry.kitchar from build/kitchar/tt/sky130_fd_sc_hd__buf_2.json */
library ("sky130_fd_sc_hd__buf_2__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__buf_2") {
        area : 5.0048000000;
        cell_leakage_power : 0.0139496670;
        leakage_power () {
            when : "!A";
            value : 0.0151887600;
        }
        leakage_power () {
            when : "A";
            value : 0.0127105740;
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
            capacitance : 0.0019205333;
            rise_capacitance : 0.0019193111;
            fall_capacitance : 0.0019217556;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.1281840000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0668630000, 0.0708312000, 0.0797022000, 0.0994426000, 0.1458330000, 0.2595930000, 0.5451180000", \
                        "0.0715974000, 0.0755656000, 0.0844518000, 0.1042200000, 0.1503620000, 0.2643870000, 0.5494580000", \
                        "0.0827582000, 0.0867189000, 0.0955931000, 0.1153170000, 0.1617750000, 0.2757740000, 0.5608870000", \
                        "0.1078380000, 0.1118260000, 0.1206980000, 0.1403020000, 0.1863900000, 0.3004960000, 0.5856270000", \
                        "0.1457150000, 0.1501890000, 0.1600950000, 0.1807600000, 0.2270220000, 0.3408580000, 0.6262470000", \
                        "0.1901440000, 0.1957900000, 0.2082830000, 0.2311710000, 0.2783700000, 0.3919640000, 0.6774290000", \
                        "0.2250830000, 0.2333130000, 0.2497270000, 0.2786450000, 0.3303110000, 0.4436740000, 0.7284140000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0189053000, 0.0226830000, 0.0320690000, 0.0561260000, 0.1187380000, 0.2795950000, 0.6849470000", \
                        "0.0189480000, 0.0227270000, 0.0321050000, 0.0560660000, 0.1190000000, 0.2795850000, 0.6849440000", \
                        "0.0190330000, 0.0228760000, 0.0322720000, 0.0562400000, 0.1187460000, 0.2794280000, 0.6849360000", \
                        "0.0201050000, 0.0240930000, 0.0328090000, 0.0567400000, 0.1191840000, 0.2795670000, 0.6848550000", \
                        "0.0287480000, 0.0308910000, 0.0394060000, 0.0614140000, 0.1208230000, 0.2798390000, 0.6849450000", \
                        "0.0390250000, 0.0437230000, 0.0502790000, 0.0689020000, 0.1242840000, 0.2809030000, 0.6855540000", \
                        "0.0533500000, 0.0593700000, 0.0681300000, 0.0863100000, 0.1344600000, 0.2836700000, 0.6867100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.1026610000, 0.1064650000, 0.1142450000, 0.1286770000, 0.1556010000, 0.2108130000, 0.3360740000", \
                        "0.1077770000, 0.1115780000, 0.1193680000, 0.1339740000, 0.1605400000, 0.2153840000, 0.3398990000", \
                        "0.1206260000, 0.1244270000, 0.1321910000, 0.1468430000, 0.1738520000, 0.2281380000, 0.3538020000", \
                        "0.1521060000, 0.1558820000, 0.1636600000, 0.1782760000, 0.2056400000, 0.2603820000, 0.3860540000", \
                        "0.2234010000, 0.2276920000, 0.2358390000, 0.2507930000, 0.2783540000, 0.3335150000, 0.4592220000", \
                        "0.3457090000, 0.3506050000, 0.3611010000, 0.3800920000, 0.4126190000, 0.4710960000, 0.5982330000", \
                        "0.5402600000, 0.5472510000, 0.5610340000, 0.5863920000, 0.6278000000, 0.6950260000, 0.8259030000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0210480000, 0.0233190000, 0.0282330000, 0.0390360000, 0.0634730000, 0.1240550000, 0.2817630000", \
                        "0.0210600000, 0.0233460000, 0.0283070000, 0.0390340000, 0.0640800000, 0.1240710000, 0.2815490000", \
                        "0.0211370000, 0.0234360000, 0.0284400000, 0.0392990000, 0.0641330000, 0.1237640000, 0.2818200000", \
                        "0.0214240000, 0.0237030000, 0.0287800000, 0.0399610000, 0.0644690000, 0.1240490000, 0.2816890000", \
                        "0.0251800000, 0.0268060000, 0.0331420000, 0.0443250000, 0.0660180000, 0.1245520000, 0.2817690000", \
                        "0.0365240000, 0.0413520000, 0.0460440000, 0.0557670000, 0.0768330000, 0.1315330000, 0.2843800000", \
                        "0.0550500000, 0.0597800000, 0.0659100000, 0.0788200000, 0.1005500000, 0.1500500000, 0.2931900000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0111818444, 0.0111428749, 0.0113625958, 0.0119553609, 0.0142295470, 0.0128532711, 0.0137543858", \
                        "0.0110537735, 0.0111118519, 0.0113857842, 0.0118487754, 0.0138872695, 0.0102841557, 0.0131220764", \
                        "0.0109159825, 0.0109881941, 0.0110275455, 0.0111387256, 0.0117133282, 0.0176274652, -0.0013540651", \
                        "0.0103234292, 0.0108778007, 0.0109036827, 0.0111893840, 0.0112075599, 0.0113929319, 0.0080026502", \
                        "0.0105080796, 0.0107761347, 0.0106418091, 0.0111223408, 0.0111408805, 0.0115828054, 0.0091018130", \
                        "0.0108572430, 0.0106919581, 0.0107250011, 0.0110184640, 0.0111964672, 0.0115977730, 0.0107909598", \
                        "0.0118864598, 0.0117328877, 0.0116509952, 0.0117895842, 0.0118582837, 0.0121348332, 0.0124364070");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0168783337, 0.0172315597, 0.0181121729, 0.0166962039, 0.0188190358, 0.0187522275, 0.0147589469", \
                        "0.0161783381, 0.0158734834, 0.0184406367, 0.0178248625, 0.0175732787, 0.0174540067, 0.0206704630", \
                        "0.0165963980, 0.0172162111, 0.0179230591, 0.0172219666, 0.0182222141, 0.0178289854, 0.0214515958", \
                        "0.0162413354, 0.0170562359, 0.0178971401, 0.0183105059, 0.0191398016, 0.0176734865, 0.0179273688", \
                        "0.0165091453, 0.0165962214, 0.0164601875, 0.0174498519, 0.0168078469, 0.0181832467, 0.0180780328", \
                        "0.0171719395, 0.0170583234, 0.0169982858, 0.0171997915, 0.0175825752, 0.0180292879, 0.0184335821", \
                        "0.0182458205, 0.0180904270, 0.0180533700, 0.0179399829, 0.0181087065, 0.0185320124, 0.0189875705");
                }
            }
        }
    }
}
