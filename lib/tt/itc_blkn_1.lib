/* itc_blkn_1__tt_025C_1v80, written by python -m itty_carry.liberty from build/char/tt/itc_blkn_1.json */
library ("itc_blkn_1__tt_025C_1v80") {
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
    cell ("itc_blkn_1") {
        area : 23.7728000000;
        cell_leakage_power : 0.0353943371;
        leakage_power () {
            when : "!GI_N&!PI_N&!GJ_N&!PJ_N";
            value : 0.0099389880;
        }
        leakage_power () {
            when : "!GI_N&!PI_N&!GJ_N&PJ_N";
            value : 0.0307778400;
        }
        leakage_power () {
            when : "!GI_N&!PI_N&GJ_N&!PJ_N";
            value : 0.0100342080;
        }
        leakage_power () {
            when : "!GI_N&!PI_N&GJ_N&PJ_N";
            value : 0.0308640600;
        }
        leakage_power () {
            when : "!GI_N&PI_N&!GJ_N&!PJ_N";
            value : 0.0272309400;
        }
        leakage_power () {
            when : "!GI_N&PI_N&!GJ_N&PJ_N";
            value : 0.0272291400;
        }
        leakage_power () {
            when : "!GI_N&PI_N&GJ_N&!PJ_N";
            value : 0.0272284200;
        }
        leakage_power () {
            when : "!GI_N&PI_N&GJ_N&PJ_N";
            value : 0.0272244600;
        }
        leakage_power () {
            when : "GI_N&!PI_N&!GJ_N&!PJ_N";
            value : 0.0176614380;
        }
        leakage_power () {
            when : "GI_N&!PI_N&!GJ_N&PJ_N";
            value : 0.0384935400;
        }
        leakage_power () {
            when : "GI_N&!PI_N&GJ_N&!PJ_N";
            value : 0.0423502200;
        }
        leakage_power () {
            when : "GI_N&!PI_N&GJ_N&PJ_N";
            value : 0.0631789200;
        }
        leakage_power () {
            when : "GI_N&PI_N&!GJ_N&!PJ_N";
            value : 0.0535269600;
        }
        leakage_power () {
            when : "GI_N&PI_N&!GJ_N&PJ_N";
            value : 0.0535253400;
        }
        leakage_power () {
            when : "GI_N&PI_N&GJ_N&!PJ_N";
            value : 0.0535239000;
        }
        leakage_power () {
            when : "GI_N&PI_N&GJ_N&PJ_N";
            value : 0.0535210200;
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
        pin ("GI_N") {
            direction : "input";
            capacitance : 0.0024615417;
            rise_capacitance : 0.0024619222;
            fall_capacitance : 0.0024611611;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("PI_N") {
            direction : "input";
            capacitance : 0.0113249722;
            rise_capacitance : 0.0113381667;
            fall_capacitance : 0.0113117778;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("GJ_N") {
            direction : "input";
            capacitance : 0.0044045472;
            rise_capacitance : 0.0044032722;
            fall_capacitance : 0.0044058222;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("PJ_N") {
            direction : "input";
            capacitance : 0.0032353167;
            rise_capacitance : 0.0032150611;
            fall_capacitance : 0.0032555722;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("G") {
            direction : "output";
            function : "!(GI_N&(PI_N|GJ_N))";
            max_capacitance : 0.0741677000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GI_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0475459000, 0.0537217000, 0.0674618000, 0.0978965000, 0.1661090000, 0.3216940000, 0.6781000000", \
                        "0.0525308000, 0.0587448000, 0.0726447000, 0.1034380000, 0.1719780000, 0.3265580000, 0.6832420000", \
                        "0.0654155000, 0.0715418000, 0.0853749000, 0.1163200000, 0.1853700000, 0.3409730000, 0.6976760000", \
                        "0.0971292000, 0.1033530000, 0.1167740000, 0.1472390000, 0.2163880000, 0.3726830000, 0.7298460000", \
                        "0.1534600000, 0.1631850000, 0.1829340000, 0.2201560000, 0.2894490000, 0.4456450000, 0.8031630000", \
                        "0.2454970000, 0.2607320000, 0.2917330000, 0.3501670000, 0.4502240000, 0.6158420000, 0.9727530000", \
                        "0.3997860000, 0.4229140000, 0.4707900000, 0.5624510000, 0.7210630000, 0.9738230000, 1.3669400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1141551000, 0.1223957000, 0.1413690000, 0.1848305000, 0.2836440000, 0.5077060000, 1.0191230000", \
                        "0.1142321000, 0.1224697000, 0.1414448000, 0.1848940000, 0.2836650000, 0.5076660000, 1.0191040000", \
                        "0.1141750000, 0.1224020000, 0.1414280000, 0.1849070000, 0.2837070000, 0.5076450000, 1.0191040000", \
                        "0.1240180000, 0.1302840000, 0.1459550000, 0.1857510000, 0.2837170000, 0.5076170000, 1.0191560000", \
                        "0.1622950000, 0.1665190000, 0.1776890000, 0.2077620000, 0.2910150000, 0.5075800000, 1.0191400000", \
                        "0.2570980000, 0.2610300000, 0.2705040000, 0.2942980000, 0.3543240000, 0.5317460000, 1.0190900000", \
                        "0.4169900000, 0.4229200000, 0.4374900000, 0.4715600000, 0.5449600000, 0.6914400000, 1.0844400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0644847000, 0.0689509000, 0.0789070000, 0.1007790000, 0.1487100000, 0.2557910000, 0.4987630000", \
                        "0.0688080000, 0.0732821000, 0.0832726000, 0.1052430000, 0.1532630000, 0.2599910000, 0.5029890000", \
                        "0.0791355000, 0.0836012000, 0.0936021000, 0.1156200000, 0.1638520000, 0.2705000000, 0.5135610000", \
                        "0.1043840000, 0.1085000000, 0.1181000000, 0.1399010000, 0.1881050000, 0.2951420000, 0.5383890000", \
                        "0.1505320000, 0.1569830000, 0.1692170000, 0.1952140000, 0.2453650000, 0.3517100000, 0.5951460000", \
                        "0.2076710000, 0.2167060000, 0.2359580000, 0.2748600000, 0.3490370000, 0.4812760000, 0.7266200000", \
                        "0.2596810000, 0.2734520000, 0.3016230000, 0.3608850000, 0.4746890000, 0.6759020000, 1.0130800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0643565000, 0.0695118000, 0.0812887000, 0.1081104000, 0.1694164000, 0.3101280000, 0.6686410000", \
                        "0.0643468000, 0.0695014000, 0.0812810000, 0.1081155000, 0.1694150000, 0.3101680000, 0.6686710000", \
                        "0.0630480000, 0.0685110000, 0.0808130000, 0.1079450000, 0.1693300000, 0.3100140000, 0.6687060000", \
                        "0.0674990000, 0.0721930000, 0.0828790000, 0.1082690000, 0.1686490000, 0.3098580000, 0.6686090000", \
                        "0.0955800000, 0.1006510000, 0.1109790000, 0.1326710000, 0.1827460000, 0.3133530000, 0.6686770000", \
                        "0.1453830000, 0.1531650000, 0.1680560000, 0.1986170000, 0.2558070000, 0.3754050000, 0.6819820000", \
                        "0.2329200000, 0.2442900000, 0.2676800000, 0.3134500000, 0.4017300000, 0.5585900000, 0.8363600000");
                }
            }
            timing () {
                related_pin : "PI_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0519131000, 0.0560620000, 0.0654553000, 0.0868211000, 0.1363150000, 0.2502390000, 0.5123030000", \
                        "0.0551676000, 0.0593879000, 0.0689305000, 0.0905580000, 0.1400880000, 0.2530620000, 0.5152790000", \
                        "0.0660490000, 0.0702556000, 0.0798285000, 0.1016480000, 0.1515840000, 0.2658410000, 0.5280490000", \
                        "0.0942122000, 0.0990109000, 0.1087490000, 0.1299240000, 0.1796050000, 0.2943840000, 0.5568490000", \
                        "0.1392050000, 0.1464540000, 0.1615340000, 0.1911770000, 0.2458520000, 0.3593140000, 0.6217290000", \
                        "0.2086960000, 0.2192510000, 0.2419160000, 0.2869060000, 0.3691350000, 0.5092730000, 0.7710650000", \
                        "0.3176190000, 0.3332810000, 0.3660800000, 0.4327880000, 0.5565570000, 0.7686040000, 1.1112800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0503460000, 0.0563047000, 0.0701481000, 0.1021221000, 0.1748432000, 0.3379320000, 0.7058070000", \
                        "0.0503817000, 0.0563570000, 0.0702422000, 0.1022533000, 0.1749040000, 0.3379160000, 0.7059010000", \
                        "0.0503250000, 0.0563150000, 0.0701960000, 0.1023470000, 0.1750730000, 0.3379680000, 0.7058890000", \
                        "0.0611840000, 0.0656470000, 0.0768680000, 0.1049320000, 0.1743570000, 0.3377560000, 0.7058840000", \
                        "0.0862310000, 0.0926880000, 0.1069360000, 0.1337950000, 0.1892560000, 0.3381210000, 0.7056670000", \
                        "0.1323620000, 0.1397900000, 0.1578520000, 0.1922820000, 0.2589240000, 0.3842560000, 0.7111500000", \
                        "0.2087500000, 0.2212400000, 0.2472100000, 0.2971400000, 0.3876200000, 0.5445200000, 0.8317400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0595790000, 0.0648037000, 0.0758623000, 0.0991130000, 0.1496410000, 0.2646840000, 0.5273350000", \
                        "0.0620719000, 0.0673990000, 0.0788906000, 0.1030310000, 0.1546750000, 0.2699110000, 0.5330040000", \
                        "0.0688370000, 0.0740233000, 0.0854936000, 0.1102680000, 0.1633380000, 0.2795490000, 0.5430780000", \
                        "0.0844608000, 0.0899795000, 0.1019710000, 0.1263740000, 0.1799270000, 0.2978180000, 0.5625570000", \
                        "0.1085180000, 0.1156190000, 0.1304280000, 0.1603300000, 0.2191740000, 0.3384320000, 0.6048560000", \
                        "0.1351570000, 0.1458230000, 0.1682290000, 0.2116030000, 0.2896490000, 0.4295360000, 0.7024790000", \
                        "0.1494840000, 0.1660810000, 0.2005450000, 0.2671220000, 0.3856240000, 0.5826770000, 0.9132220000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0374337000, 0.0429593000, 0.0557203000, 0.0852047000, 0.1531340000, 0.3096030000, 0.6686790000", \
                        "0.0374128000, 0.0429527000, 0.0557403000, 0.0852320000, 0.1532490000, 0.3096130000, 0.6686660000", \
                        "0.0371930000, 0.0427740000, 0.0556300000, 0.0852430000, 0.1531350000, 0.3094800000, 0.6685870000", \
                        "0.0431040000, 0.0477150000, 0.0589500000, 0.0863390000, 0.1530640000, 0.3093880000, 0.6686680000", \
                        "0.0620780000, 0.0669630000, 0.0786860000, 0.1040800000, 0.1626000000, 0.3110740000, 0.6685470000", \
                        "0.1013780000, 0.1075790000, 0.1218340000, 0.1506190000, 0.2105210000, 0.3427710000, 0.6761220000", \
                        "0.1723000000, 0.1812600000, 0.2009600000, 0.2408600000, 0.3160700000, 0.4591000000, 0.7608700000");
                }
            }
            timing () {
                related_pin : "GJ_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0722914000, 0.0769712000, 0.0873874000, 0.1103200000, 0.1610410000, 0.2757050000, 0.5378090000", \
                        "0.0777075000, 0.0824363000, 0.0929615000, 0.1161180000, 0.1670940000, 0.2810080000, 0.5432040000", \
                        "0.0909347000, 0.0956763000, 0.1062580000, 0.1295720000, 0.1809230000, 0.2957090000, 0.5578860000", \
                        "0.1198200000, 0.1244960000, 0.1349870000, 0.1582500000, 0.2097200000, 0.3250740000, 0.5874010000", \
                        "0.1732750000, 0.1791830000, 0.1919450000, 0.2186390000, 0.2719360000, 0.3874460000, 0.6500590000", \
                        "0.2607650000, 0.2694510000, 0.2879530000, 0.3252350000, 0.3958500000, 0.5271430000, 0.7916440000", \
                        "0.3908460000, 0.4049150000, 0.4351410000, 0.4947920000, 0.6037750000, 0.7899430000, 1.1085600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0589136000, 0.0648108000, 0.0783563000, 0.1092590000, 0.1794400000, 0.3393580000, 0.7061090000", \
                        "0.0590812000, 0.0649771000, 0.0785053000, 0.1093710000, 0.1795200000, 0.3395100000, 0.7061080000", \
                        "0.0591350000, 0.0650350000, 0.0785400000, 0.1093960000, 0.1795400000, 0.3395470000, 0.7061000000", \
                        "0.0608480000, 0.0664770000, 0.0792990000, 0.1095870000, 0.1794110000, 0.3395500000, 0.7060370000", \
                        "0.0784030000, 0.0836310000, 0.0949650000, 0.1213960000, 0.1858150000, 0.3398340000, 0.7061020000", \
                        "0.1200630000, 0.1256110000, 0.1392400000, 0.1681340000, 0.2293930000, 0.3652750000, 0.7099200000", \
                        "0.2072600000, 0.2151400000, 0.2323100000, 0.2685400000, 0.3405000000, 0.4819700000, 0.7842200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0809240000, 0.0853697000, 0.0953087000, 0.1171700000, 0.1652230000, 0.2720260000, 0.5131850000", \
                        "0.0850284000, 0.0894911000, 0.0994736000, 0.1214030000, 0.1694670000, 0.2752410000, 0.5165020000", \
                        "0.0939964000, 0.0984993000, 0.1085490000, 0.1306970000, 0.1790920000, 0.2857760000, 0.5270380000", \
                        "0.1140860000, 0.1186330000, 0.1286330000, 0.1506800000, 0.1993580000, 0.3067120000, 0.5482130000", \
                        "0.1532200000, 0.1590210000, 0.1703960000, 0.1951110000, 0.2460140000, 0.3536040000, 0.5957230000", \
                        "0.2122470000, 0.2191320000, 0.2358830000, 0.2689890000, 0.3344730000, 0.4581530000, 0.7045390000", \
                        "0.2762950000, 0.2871580000, 0.3121280000, 0.3625930000, 0.4602550000, 0.6345540000, 0.9372480000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0645168000, 0.0696635000, 0.0814230000, 0.1082059000, 0.1694580000, 0.3100160000, 0.6338990000", \
                        "0.0645077000, 0.0696487000, 0.0814031000, 0.1082200000, 0.1693650000, 0.3101100000, 0.6339650000", \
                        "0.0642190000, 0.0694050000, 0.0812160000, 0.1080930000, 0.1693930000, 0.3101110000, 0.6339900000", \
                        "0.0656810000, 0.0705640000, 0.0818910000, 0.1079750000, 0.1687810000, 0.3098850000, 0.6338690000", \
                        "0.0827960000, 0.0878210000, 0.0979940000, 0.1210810000, 0.1763440000, 0.3108160000, 0.6337550000", \
                        "0.1227580000, 0.1290360000, 0.1414560000, 0.1672880000, 0.2224250000, 0.3416670000, 0.6416870000", \
                        "0.1976600000, 0.2057200000, 0.2236600000, 0.2600500000, 0.3297800000, 0.4621700000, 0.7339700000");
                }
            }
            internal_power () {
                related_pin : "GI_N";
                when : "!PI_N&GJ_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0169750230, 0.0170310524, 0.0170892960, 0.0171018516, 0.0169548718, 0.0162238263, 0.0140169810", \
                        "0.0167462784, 0.0168135335, 0.0169146821, 0.0169807428, 0.0168372338, 0.0162508802, 0.0141012934", \
                        "0.0164913803, 0.0165487177, 0.0166414615, 0.0167625078, 0.0167163257, 0.0159860241, 0.0138851136", \
                        "0.0163416157, 0.0163720882, 0.0164178131, 0.0165060301, 0.0165170780, 0.0160198805, 0.0140346053", \
                        "0.0164206724, 0.0164194617, 0.0164372985, 0.0163761802, 0.0163835975, 0.0159891970, 0.0142041911", \
                        "0.0168786804, 0.0168578573, 0.0167881348, 0.0167306008, 0.0165553457, 0.0161019741, 0.0146068730", \
                        "0.0181871238, 0.0181120379, 0.0179714540, 0.0177443911, 0.0174348989, 0.0169641809, 0.0156186090");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0105961805, 0.0106250667, 0.0106827473, 0.0107152800, 0.0109284416, 0.0111106996, 0.0112949987", \
                        "0.0105261633, 0.0105568507, 0.0106159913, 0.0107345669, 0.0108245952, 0.0110788941, 0.0112678717", \
                        "0.0104251677, 0.0104557071, 0.0105210810, 0.0106424078, 0.0108159654, 0.0109826660, 0.0112090820", \
                        "0.0102789996, 0.0103128971, 0.0103744130, 0.0105028684, 0.0106965085, 0.0109421598, 0.0111908688", \
                        "0.0101767878, 0.0102010355, 0.0102522646, 0.0103543372, 0.0105365321, 0.0108231902, 0.0111185725", \
                        "0.0102998186, 0.0102898874, 0.0103114712, 0.0103572756, 0.0104767184, 0.0107021407, 0.0110149140", \
                        "0.0111566253, 0.0111262846, 0.0110778386, 0.0109960064, 0.0109108362, 0.0108971684, 0.0110388324");
                }
            }
            internal_power () {
                related_pin : "GI_N";
                when : "PI_N&!GJ_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0091008099, 0.0091675990, 0.0092588307, 0.0093574434, 0.0094458821, 0.0092793651, 0.0078851545", \
                        "0.0088769184, 0.0089573399, 0.0090899909, 0.0092408909, 0.0093311153, 0.0093015721, 0.0079580233", \
                        "0.0085982307, 0.0086699467, 0.0088047181, 0.0090064732, 0.0091924160, 0.0090016317, 0.0077111957", \
                        "0.0083943482, 0.0084346824, 0.0085238659, 0.0086959346, 0.0089340059, 0.0089727856, 0.0078218822", \
                        "0.0084157314, 0.0084230810, 0.0084316036, 0.0084806024, 0.0086565591, 0.0087896426, 0.0078523328", \
                        "0.0087830376, 0.0087621184, 0.0087238031, 0.0086731045, 0.0086448994, 0.0086681343, 0.0079427570", \
                        "0.0100554810, 0.0099798234, 0.0098359172, 0.0096160607, 0.0093412024, 0.0090735999, 0.0084340136");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0049115678, 0.0049395904, 0.0049774545, 0.0049773283, 0.0050606722, 0.0050831211, 0.0050900714", \
                        "0.0047682776, 0.0048085900, 0.0048712682, 0.0049527659, 0.0049629767, 0.0050457407, 0.0050634694", \
                        "0.0045435308, 0.0045969515, 0.0046870066, 0.0048082248, 0.0049259186, 0.0049674733, 0.0050146763", \
                        "0.0043015596, 0.0043444914, 0.0044357532, 0.0045870344, 0.0047609107, 0.0049030567, 0.0049884153", \
                        "0.0041932666, 0.0042120606, 0.0042642150, 0.0043805315, 0.0045426832, 0.0047536716, 0.0049046602", \
                        "0.0044477067, 0.0044264688, 0.0043969605, 0.0043902569, 0.0044455526, 0.0045961781, 0.0047838402", \
                        "0.0056027998, 0.0055165497, 0.0053627752, 0.0051428438, 0.0049109923, 0.0047703102, 0.0047844769");
                }
            }
            internal_power () {
                related_pin : "GI_N";
                when : "PI_N&GJ_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0091315577, 0.0091990029, 0.0092926833, 0.0093949464, 0.0094847404, 0.0092851634, 0.0078167337", \
                        "0.0088755530, 0.0089517187, 0.0090804549, 0.0092311526, 0.0093294234, 0.0092614367, 0.0078498549", \
                        "0.0086169781, 0.0086769056, 0.0087930322, 0.0089776327, 0.0091607941, 0.0089651248, 0.0076080709", \
                        "0.0084748323, 0.0085001821, 0.0085700421, 0.0087031534, 0.0089050008, 0.0089231046, 0.0077067990", \
                        "0.0085447108, 0.0085461126, 0.0085403677, 0.0085610985, 0.0086860800, 0.0087574246, 0.0077329008", \
                        "0.0089435064, 0.0089198837, 0.0088762555, 0.0088108784, 0.0087507272, 0.0087092503, 0.0078639418", \
                        "0.0102655554, 0.0101879082, 0.0100400581, 0.0098124284, 0.0095203827, 0.0092129337, 0.0084663545");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0046850353, 0.0047124793, 0.0047516385, 0.0047461410, 0.0048353910, 0.0048646606, 0.0048726620", \
                        "0.0045377676, 0.0045793794, 0.0046438857, 0.0047283614, 0.0047333176, 0.0048300293, 0.0048457463", \
                        "0.0043093819, 0.0043641657, 0.0044582179, 0.0045842958, 0.0046994481, 0.0047454971, 0.0047930951", \
                        "0.0040790695, 0.0041285216, 0.0042106257, 0.0043561977, 0.0045362172, 0.0046798842, 0.0047666856", \
                        "0.0039913854, 0.0040063615, 0.0040524786, 0.0041637100, 0.0043206942, 0.0045325671, 0.0046832471", \
                        "0.0042575315, 0.0042410342, 0.0042123275, 0.0041879850, 0.0042415518, 0.0043859413, 0.0045679961", \
                        "0.0055147551, 0.0054220764, 0.0052540763, 0.0050089632, 0.0047529276, 0.0045922182, 0.0045913100");
                }
            }
            internal_power () {
                related_pin : "PI_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0334899770, 0.0335341989, 0.0336084320, 0.0336929173, 0.0338211805, 0.0338737305, 0.0339285494", \
                        "0.0331665285, 0.0332348869, 0.0333547054, 0.0335116337, 0.0336332197, 0.0337825571, 0.0338875667", \
                        "0.0327627369, 0.0328399757, 0.0329868553, 0.0332169093, 0.0334519553, 0.0334880451, 0.0336018249", \
                        "0.0324811332, 0.0325342148, 0.0326564143, 0.0328822692, 0.0332067437, 0.0335520517, 0.0337615095", \
                        "0.0325219477, 0.0325493037, 0.0326226355, 0.0327236012, 0.0329817565, 0.0334008986, 0.0337043177", \
                        "0.0331910472, 0.0331816108, 0.0331659945, 0.0331732292, 0.0332227623, 0.0334092570, 0.0336814268", \
                        "0.0355523617, 0.0354726680, 0.0353253860, 0.0350751185, 0.0347435779, 0.0344406786, 0.0342563174");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0077283156, -0.0074797055, -0.0071038593, -0.0068048244, -0.0064815315, -0.0064616537, -0.0063799865", \
                        "-0.0084046042, -0.0081193698, -0.0076375917, -0.0070417401, -0.0065586453, -0.0061229578, -0.0059709872", \
                        "-0.0093207238, -0.0090744618, -0.0085812833, -0.0078065154, -0.0069915002, -0.0064563115, -0.0061010510", \
                        "-0.0101647317, -0.0100046235, -0.0096337618, -0.0089427777, -0.0079324652, -0.0069243491, -0.0062611886", \
                        "-0.0107210998, -0.0106322551, -0.0104173072, -0.0099990295, -0.0091713378, -0.0080035270, -0.0069223508", \
                        "-0.0106775556, -0.0106703542, -0.0105962089, -0.0104347934, -0.0100272503, -0.0091964460, -0.0079834905", \
                        "-0.0090668510, -0.0091578035, -0.0092959223, -0.0094882990, -0.0096152287, -0.0094896162, -0.0088656985");
                }
            }
            internal_power () {
                related_pin : "GJ_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0272137730, 0.0272331320, 0.0272459257, 0.0272948281, 0.0273291361, 0.0273396265, 0.0272687696", \
                        "0.0270084486, 0.0270392080, 0.0270920995, 0.0271404705, 0.0272324480, 0.0273152034, 0.0272065044", \
                        "0.0267865689, 0.0268214826, 0.0268869610, 0.0269939016, 0.0271087279, 0.0271148207, 0.0270281243", \
                        "0.0266566905, 0.0266636362, 0.0267293912, 0.0268219966, 0.0269672521, 0.0270471333, 0.0270063484", \
                        "0.0266359674, 0.0266508709, 0.0266648149, 0.0266817580, 0.0268430777, 0.0270033807, 0.0270328332", \
                        "0.0266745318, 0.0266728037, 0.0266993222, 0.0267411166, 0.0267911457, 0.0268917774, 0.0269732750", \
                        "0.0271030565, 0.0270868651, 0.0270642919, 0.0270283324, 0.0270042498, 0.0270175070, 0.0270437381");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0068514241, 0.0068668020, 0.0069072480, 0.0069004959, 0.0071909410, 0.0072907252, 0.0074895743", \
                        "0.0065963777, 0.0066246804, 0.0066771039, 0.0067946663, 0.0068764413, 0.0070321638, 0.0072284758", \
                        "0.0062393760, 0.0062804046, 0.0063582778, 0.0065086685, 0.0067085124, 0.0068570056, 0.0070844468", \
                        "0.0057923657, 0.0058300791, 0.0059311321, 0.0061052935, 0.0063706491, 0.0066845420, 0.0069754746", \
                        "0.0053803355, 0.0054238128, 0.0055184524, 0.0056588175, 0.0059389940, 0.0063563278, 0.0067591542", \
                        "0.0052611749, 0.0052844134, 0.0053313616, 0.0054128910, 0.0056217480, 0.0059896307, 0.0064609319", \
                        "0.0061260026, 0.0061061139, 0.0060801092, 0.0060310184, 0.0060069187, 0.0060768333, 0.0063414745");
                }
            }
        }
        pin ("P") {
            direction : "output";
            function : "!(PI_N|PJ_N)";
            max_capacitance : 0.0741677000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "PI_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0426838000, 0.0479762000, 0.0599163000, 0.0868324000, 0.1471680000, 0.2831490000, 0.5942520000", \
                        "0.0459298000, 0.0511190000, 0.0630404000, 0.0901069000, 0.1505210000, 0.2855580000, 0.5969070000", \
                        "0.0572750000, 0.0620860000, 0.0734683000, 0.1003290000, 0.1610730000, 0.2972810000, 0.6086980000", \
                        "0.0823621000, 0.0886979000, 0.1016710000, 0.1269200000, 0.1871720000, 0.3239730000, 0.6356810000", \
                        "0.1194580000, 0.1290190000, 0.1484540000, 0.1850740000, 0.2497630000, 0.3855710000, 0.6973940000", \
                        "0.1747310000, 0.1887840000, 0.2178610000, 0.2731270000, 0.3697840000, 0.5302340000, 0.8405070000", \
                        "0.2593120000, 0.2794720000, 0.3214490000, 0.4029670000, 0.5485660000, 0.7894090000, 1.1731900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0523275000, 0.0597421000, 0.0764811000, 0.1138389000, 0.1965173000, 0.3824300000, 0.8076950000", \
                        "0.0517786000, 0.0592527000, 0.0761487000, 0.1137241000, 0.1965790000, 0.3824120000, 0.8076410000", \
                        "0.0516240000, 0.0584910000, 0.0750640000, 0.1129590000, 0.1965090000, 0.3824110000, 0.8076410000", \
                        "0.0644810000, 0.0696210000, 0.0824800000, 0.1148540000, 0.1951080000, 0.3824610000, 0.8076590000", \
                        "0.0843720000, 0.0924120000, 0.1104480000, 0.1427080000, 0.2077570000, 0.3814760000, 0.8076480000", \
                        "0.1290430000, 0.1384430000, 0.1588880000, 0.1987110000, 0.2754910000, 0.4218520000, 0.8098300000", \
                        "0.2079700000, 0.2212500000, 0.2497800000, 0.3052800000, 0.4055500000, 0.5813000000, 0.9138200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0485890000, 0.0533703000, 0.0636580000, 0.0851863000, 0.1311790000, 0.2327150000, 0.4644930000", \
                        "0.0512974000, 0.0560173000, 0.0663403000, 0.0882786000, 0.1347800000, 0.2361690000, 0.4682990000", \
                        "0.0601482000, 0.0647086000, 0.0748451000, 0.0969272000, 0.1442340000, 0.2471880000, 0.4797300000", \
                        "0.0811472000, 0.0867190000, 0.0981462000, 0.1201610000, 0.1674980000, 0.2716910000, 0.5052580000", \
                        "0.1085860000, 0.1170580000, 0.1344610000, 0.1672110000, 0.2245040000, 0.3293320000, 0.5638340000", \
                        "0.1399850000, 0.1529590000, 0.1791410000, 0.2291290000, 0.3168650000, 0.4602180000, 0.7009760000", \
                        "0.1676490000, 0.1866330000, 0.2258750000, 0.3012750000, 0.4347960000, 0.6546250000, 0.9994080000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0278697000, 0.0329322000, 0.0444977000, 0.0707399000, 0.1301000000, 0.2652770000, 0.5742750000", \
                        "0.0279093000, 0.0329794000, 0.0445594000, 0.0707790000, 0.1300650000, 0.2652920000, 0.5743480000", \
                        "0.0279680000, 0.0329780000, 0.0446040000, 0.0707860000, 0.1301430000, 0.2651610000, 0.5742920000", \
                        "0.0395560000, 0.0431780000, 0.0517880000, 0.0739250000, 0.1301770000, 0.2651430000, 0.5742930000", \
                        "0.0677340000, 0.0734270000, 0.0847850000, 0.1064280000, 0.1503050000, 0.2682000000, 0.5741820000", \
                        "0.1140330000, 0.1229550000, 0.1406500000, 0.1733140000, 0.2304300000, 0.3300360000, 0.5887220000", \
                        "0.1917800000, 0.2048700000, 0.2319500000, 0.2831200000, 0.3710900000, 0.5140100000, 0.7481700000");
                }
            }
            timing () {
                related_pin : "PJ_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0681617000, 0.0735725000, 0.0855904000, 0.1122510000, 0.1717990000, 0.3075590000, 0.6186440000", \
                        "0.0737790000, 0.0792028000, 0.0912859000, 0.1180780000, 0.1778250000, 0.3126940000, 0.6238540000", \
                        "0.0873098000, 0.0927108000, 0.1048080000, 0.1317150000, 0.1917850000, 0.3274490000, 0.6385380000", \
                        "0.1173970000, 0.1229140000, 0.1349630000, 0.1618060000, 0.2219760000, 0.3581460000, 0.6693580000", \
                        "0.1720640000, 0.1795470000, 0.1949530000, 0.2264040000, 0.2880610000, 0.4243640000, 0.7358520000", \
                        "0.2595340000, 0.2707530000, 0.2947660000, 0.3410390000, 0.4247770000, 0.5749780000, 0.8873010000", \
                        "0.3867430000, 0.4059790000, 0.4456720000, 0.5214860000, 0.6540280000, 0.8714520000, 1.2332000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0580764000, 0.0646601000, 0.0800361000, 0.1155945000, 0.1968220000, 0.3822910000, 0.8076900000", \
                        "0.0580859000, 0.0646672000, 0.0800340000, 0.1155890000, 0.1968900000, 0.3823710000, 0.8076930000", \
                        "0.0580840000, 0.0646510000, 0.0800150000, 0.1156070000, 0.1969240000, 0.3824280000, 0.8076970000", \
                        "0.0600340000, 0.0661140000, 0.0809510000, 0.1157290000, 0.1968960000, 0.3824090000, 0.8076500000", \
                        "0.0800340000, 0.0853570000, 0.0978510000, 0.1274060000, 0.2013390000, 0.3822310000, 0.8076470000", \
                        "0.1262430000, 0.1328270000, 0.1476360000, 0.1792510000, 0.2463030000, 0.4028440000, 0.8082600000", \
                        "0.2224300000, 0.2307100000, 0.2496800000, 0.2900000000, 0.3700200000, 0.5258600000, 0.8709300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0707716000, 0.0750699000, 0.0846606000, 0.1057200000, 0.1520340000, 0.2558650000, 0.4905360000", \
                        "0.0751258000, 0.0794374000, 0.0890785000, 0.1102290000, 0.1566550000, 0.2599700000, 0.4947160000", \
                        "0.0855869000, 0.0899584000, 0.0996224000, 0.1209370000, 0.1676090000, 0.2711160000, 0.5058480000", \
                        "0.1108570000, 0.1150490000, 0.1247440000, 0.1462950000, 0.1931180000, 0.2971450000, 0.5320500000", \
                        "0.1623810000, 0.1676040000, 0.1803530000, 0.2048580000, 0.2531640000, 0.3571380000, 0.5921830000", \
                        "0.2313230000, 0.2392370000, 0.2579830000, 0.2960150000, 0.3678040000, 0.4955410000, 0.7316470000", \
                        "0.3102200000, 0.3228390000, 0.3511070000, 0.4085150000, 0.5191840000, 0.7155350000, 1.0403000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0609486000, 0.0660604000, 0.0776510000, 0.1038895000, 0.1638462000, 0.3012020000, 0.6174530000", \
                        "0.0609914000, 0.0661072000, 0.0776994000, 0.1039286000, 0.1638220000, 0.3013980000, 0.6174740000", \
                        "0.0607090000, 0.0659140000, 0.0776110000, 0.1039050000, 0.1639040000, 0.3014600000, 0.6173950000", \
                        "0.0630120000, 0.0676730000, 0.0785250000, 0.1037450000, 0.1637050000, 0.3012140000, 0.6174730000", \
                        "0.0905980000, 0.0956220000, 0.1062840000, 0.1264530000, 0.1761070000, 0.3027330000, 0.6174330000", \
                        "0.1426280000, 0.1505100000, 0.1653900000, 0.1955650000, 0.2502270000, 0.3547560000, 0.6288510000", \
                        "0.2312200000, 0.2424600000, 0.2664300000, 0.3127500000, 0.3954200000, 0.5359000000, 0.7775200000");
                }
            }
            internal_power () {
                related_pin : "PI_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0342513887, 0.0343659985, 0.0345213790, 0.0346511315, 0.0346262362, 0.0345297303, 0.0340021423", \
                        "0.0340070816, 0.0341157407, 0.0342889020, 0.0344654460, 0.0344572049, 0.0344220497, 0.0340724167", \
                        "0.0337886045, 0.0338687206, 0.0340171002, 0.0342262987, 0.0343626323, 0.0341637600, 0.0337177174", \
                        "0.0336940996, 0.0337279338, 0.0338058245, 0.0339694719, 0.0341741321, 0.0343008750, 0.0339634716", \
                        "0.0338480493, 0.0338458559, 0.0338496508, 0.0338958738, 0.0339994990, 0.0341698477, 0.0339517072", \
                        "0.0346302742, 0.0345727196, 0.0344459623, 0.0343386980, 0.0342197521, 0.0341826360, 0.0340000476", \
                        "0.0369630549, 0.0367951445, 0.0364901267, 0.0360340019, 0.0355088120, 0.0350141091, 0.0345381172");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0188867089, -0.0186050413, -0.0181328956, -0.0175808146, -0.0169505115, -0.0169702555, -0.0168321824", \
                        "-0.0193132462, -0.0190525416, -0.0185678289, -0.0178760658, -0.0172739169, -0.0168325075, -0.0166385581", \
                        "-0.0199048404, -0.0196938711, -0.0192588429, -0.0185295871, -0.0177096028, -0.0172395548, -0.0168076774", \
                        "-0.0205399831, -0.0204129799, -0.0201012112, -0.0194480689, -0.0184673566, -0.0174686663, -0.0167484744", \
                        "-0.0209286433, -0.0208601004, -0.0207010272, -0.0203321527, -0.0195570518, -0.0184168167, -0.0173193511", \
                        "-0.0206080360, -0.0206261607, -0.0206111379, -0.0205625986, -0.0202668114, -0.0194774908, -0.0183123871", \
                        "-0.0186950679, -0.0188065189, -0.0189960259, -0.0192780622, -0.0195463749, -0.0195981217, -0.0190895138");
                }
            }
            internal_power () {
                related_pin : "PJ_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0218253742, 0.0218494899, 0.0218701938, 0.0219161008, 0.0219215631, 0.0217577046, 0.0212075796", \
                        "0.0217321076, 0.0217602918, 0.0218079509, 0.0218474204, 0.0219493639, 0.0218564727, 0.0212375485", \
                        "0.0216345975, 0.0216604496, 0.0217094073, 0.0217876618, 0.0218245232, 0.0216854404, 0.0211539029", \
                        "0.0215575416, 0.0215702526, 0.0216056624, 0.0216391210, 0.0216623399, 0.0215255811, 0.0210327596", \
                        "0.0215025954, 0.0215164577, 0.0215385669, 0.0215547771, 0.0216456486, 0.0215990764, 0.0211946240", \
                        "0.0214922853, 0.0215076916, 0.0215306344, 0.0215516152, 0.0215620328, 0.0215815863, 0.0213075793", \
                        "0.0216918578, 0.0216783139, 0.0216421575, 0.0216214431, 0.0216054667, 0.0216120419, 0.0214764306");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0068309298, 0.0068447785, 0.0068827536, 0.0068684514, 0.0071014875, 0.0072225731, 0.0074028479", \
                        "0.0066595424, 0.0066813836, 0.0067283212, 0.0068293935, 0.0068490366, 0.0070405389, 0.0072372630", \
                        "0.0063912817, 0.0064230161, 0.0064853497, 0.0065987469, 0.0067665875, 0.0068709815, 0.0071035129", \
                        "0.0060039823, 0.0060447513, 0.0061260160, 0.0062634675, 0.0064892658, 0.0067443754, 0.0070118888", \
                        "0.0056829320, 0.0057035131, 0.0057636304, 0.0059116440, 0.0061300026, 0.0064771438, 0.0068427980", \
                        "0.0056620888, 0.0056754704, 0.0057262103, 0.0057715905, 0.0059154012, 0.0062063506, 0.0066179448", \
                        "0.0066066613, 0.0065721998, 0.0065422121, 0.0064624331, 0.0063857234, 0.0063812802, 0.0065655087");
                }
            }
        }
    }
}
