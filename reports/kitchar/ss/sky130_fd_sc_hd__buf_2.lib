/* sky130_fd_sc_hd__buf_2__ss_100C_1v60, written by python -m itty_carry.kitchar from build/kitchar/ss/sky130_fd_sc_hd__buf_2.json */
library ("sky130_fd_sc_hd__buf_2__ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        process : 1.0000000000;
        temperature : 100.0000000000;
        voltage : 1.6000000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    voltage_map ("VPWR", 1.6000000000);
    voltage_map ("VPB", 1.6000000000);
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
        cell_leakage_power : 0.0169196400;
        leakage_power () {
            when : "!A";
            value : 0.0124914400;
        }
        leakage_power () {
            when : "A";
            value : 0.0213478400;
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
            capacitance : 0.0018794062;
            rise_capacitance : 0.0018800375;
            fall_capacitance : 0.0018787750;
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
                    values("0.1086930000, 0.1145810000, 0.1275610000, 0.1556890000, 0.2199750000, 0.3777010000, 0.7721630000", \
                        "0.1141670000, 0.1200530000, 0.1330520000, 0.1612740000, 0.2253090000, 0.3825470000, 0.7769500000", \
                        "0.1269360000, 0.1328230000, 0.1458250000, 0.1740520000, 0.2384730000, 0.3957430000, 0.7900960000", \
                        "0.1569900000, 0.1628560000, 0.1757870000, 0.2039260000, 0.2685680000, 0.4262860000, 0.8207940000", \
                        "0.2220660000, 0.2283320000, 0.2415820000, 0.2700260000, 0.3343970000, 0.4921490000, 0.8869370000", \
                        "0.3257170000, 0.3330400000, 0.3486890000, 0.3795430000, 0.4452800000, 0.6033320000, 0.9979920000", \
                        "0.4739440000, 0.4843170000, 0.5050540000, 0.5422960000, 0.6122210000, 0.7703480000, 1.1653900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0291070000, 0.0343980000, 0.0473550000, 0.0800070000, 0.1650370000, 0.3839280000, 0.9376290000", \
                        "0.0291230000, 0.0344230000, 0.0473560000, 0.0800180000, 0.1649010000, 0.3838980000, 0.9376600000", \
                        "0.0292350000, 0.0345200000, 0.0474470000, 0.0800530000, 0.1650020000, 0.3839070000, 0.9375930000", \
                        "0.0297330000, 0.0346620000, 0.0477210000, 0.0803080000, 0.1652600000, 0.3839870000, 0.9376560000", \
                        "0.0334740000, 0.0385910000, 0.0513870000, 0.0824800000, 0.1654290000, 0.3838800000, 0.9376480000", \
                        "0.0456740000, 0.0510650000, 0.0626160000, 0.0902080000, 0.1695120000, 0.3851610000, 0.9376800000", \
                        "0.0669400000, 0.0724300000, 0.0834200000, 0.1083700000, 0.1797400000, 0.3887700000, 0.9396800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.1562460000, 0.1617340000, 0.1730550000, 0.1943910000, 0.2340130000, 0.3167710000, 0.5074200000", \
                        "0.1618510000, 0.1673390000, 0.1786800000, 0.2002120000, 0.2397990000, 0.3206590000, 0.5114870000", \
                        "0.1754060000, 0.1808790000, 0.1922280000, 0.2138020000, 0.2539320000, 0.3356880000, 0.5263600000", \
                        "0.2081720000, 0.2136100000, 0.2249290000, 0.2464790000, 0.2868180000, 0.3689120000, 0.5596950000", \
                        "0.2862350000, 0.2915290000, 0.3027110000, 0.3244060000, 0.3649580000, 0.4471910000, 0.6380800000", \
                        "0.4465310000, 0.4526590000, 0.4658640000, 0.4902370000, 0.5333200000, 0.6171390000, 0.8081880000", \
                        "0.7053330000, 0.7143070000, 0.7323460000, 0.7641110000, 0.8167830000, 0.9090960000, 1.1038300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0306860000, 0.0339930000, 0.0413460000, 0.0576580000, 0.0954040000, 0.1884150000, 0.4334170000", \
                        "0.0307000000, 0.0340190000, 0.0413710000, 0.0577520000, 0.0954820000, 0.1882750000, 0.4335120000", \
                        "0.0307550000, 0.0340800000, 0.0414750000, 0.0577600000, 0.0954390000, 0.1881770000, 0.4335410000", \
                        "0.0311500000, 0.0342320000, 0.0418350000, 0.0582570000, 0.0958510000, 0.1884250000, 0.4334270000", \
                        "0.0320410000, 0.0360940000, 0.0428330000, 0.0601060000, 0.0967140000, 0.1881910000, 0.4335510000", \
                        "0.0424670000, 0.0474640000, 0.0533580000, 0.0688700000, 0.1028700000, 0.1913500000, 0.4340400000", \
                        "0.0661800000, 0.0700000000, 0.0775500000, 0.0938500000, 0.1263800000, 0.2088300000, 0.4420100000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0091245037, 0.0091695231, 0.0094604966, 0.0095275023, 0.0100169176, 0.0093317946, 0.0055656340", \
                        "0.0089075746, 0.0090954736, 0.0090478468, 0.0096482146, 0.0101313098, 0.0097357994, 0.0062701886", \
                        "0.0090770153, 0.0088622950, 0.0092258593, 0.0095970600, 0.0096425051, 0.0091640237, 0.0068674692", \
                        "0.0090129118, 0.0088982134, 0.0090238219, 0.0094553596, 0.0101105992, 0.0084232585, 0.0082338100", \
                        "0.0086044025, 0.0089458472, 0.0090327123, 0.0090903206, 0.0091474554, 0.0089949313, 0.0066439500", \
                        "0.0083554852, 0.0085290687, 0.0085566628, 0.0087676092, 0.0090139501, 0.0091696099, 0.0076582219", \
                        "0.0086146084, 0.0085930192, 0.0086922897, 0.0087284477, 0.0089495024, 0.0092217719, 0.0090205966");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0130432058, 0.0136253920, 0.0141127454, 0.0139921746, 0.0141367584, 0.0157877981, 0.0169519524", \
                        "0.0124191908, 0.0141224497, 0.0133623985, 0.0143164450, 0.0142908122, 0.0144692036, 0.0134991550", \
                        "0.0136095933, 0.0128342220, 0.0126691560, 0.0147196832, 0.0143630901, 0.0148419288, 0.0151166064", \
                        "0.0129686551, 0.0126938247, 0.0137458657, 0.0137386887, 0.0149366808, 0.0149485108, 0.0135026694", \
                        "0.0133057323, 0.0130713010, 0.0129863120, 0.0142354215, 0.0138301639, 0.0140908925, 0.0153599816", \
                        "0.0130455487, 0.0130872068, 0.0131802265, 0.0133852848, 0.0135526991, 0.0142079081, 0.0144186739", \
                        "0.0132333816, 0.0132566446, 0.0133037542, 0.0134061642, 0.0136563076, 0.0140453657, 0.0143757342");
                }
            }
        }
    }
}
