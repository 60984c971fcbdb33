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
            when : "!GIN&!PIN&!GJN&!PJN";
            value : 0.0099389880;
        }
        leakage_power () {
            when : "!GIN&!PIN&!GJN&PJN";
            value : 0.0307778400;
        }
        leakage_power () {
            when : "!GIN&!PIN&GJN&!PJN";
            value : 0.0100342080;
        }
        leakage_power () {
            when : "!GIN&!PIN&GJN&PJN";
            value : 0.0308640600;
        }
        leakage_power () {
            when : "!GIN&PIN&!GJN&!PJN";
            value : 0.0272309400;
        }
        leakage_power () {
            when : "!GIN&PIN&!GJN&PJN";
            value : 0.0272291400;
        }
        leakage_power () {
            when : "!GIN&PIN&GJN&!PJN";
            value : 0.0272284200;
        }
        leakage_power () {
            when : "!GIN&PIN&GJN&PJN";
            value : 0.0272244600;
        }
        leakage_power () {
            when : "GIN&!PIN&!GJN&!PJN";
            value : 0.0176614380;
        }
        leakage_power () {
            when : "GIN&!PIN&!GJN&PJN";
            value : 0.0384935400;
        }
        leakage_power () {
            when : "GIN&!PIN&GJN&!PJN";
            value : 0.0423502200;
        }
        leakage_power () {
            when : "GIN&!PIN&GJN&PJN";
            value : 0.0631789200;
        }
        leakage_power () {
            when : "GIN&PIN&!GJN&!PJN";
            value : 0.0535269600;
        }
        leakage_power () {
            when : "GIN&PIN&!GJN&PJN";
            value : 0.0535253400;
        }
        leakage_power () {
            when : "GIN&PIN&GJN&!PJN";
            value : 0.0535239000;
        }
        leakage_power () {
            when : "GIN&PIN&GJN&PJN";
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
        pin ("GIN") {
            direction : "input";
            capacitance : 0.0024615417;
            rise_capacitance : 0.0024619222;
            fall_capacitance : 0.0024611611;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("PIN") {
            direction : "input";
            capacitance : 0.0113249167;
            rise_capacitance : 0.0113381667;
            fall_capacitance : 0.0113116667;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("GJN") {
            direction : "input";
            capacitance : 0.0044038194;
            rise_capacitance : 0.0044024833;
            fall_capacitance : 0.0044051556;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("PJN") {
            direction : "input";
            capacitance : 0.0032349000;
            rise_capacitance : 0.0032142667;
            fall_capacitance : 0.0032555333;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("G") {
            direction : "output";
            function : "!(GIN&(PIN|GJN))";
            max_capacitance : 0.0741677000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0475459000, 0.0537217000, 0.0674618000, 0.0978965000, 0.1661090000, 0.3217270000, 0.6781000000", \
                        "0.0525308000, 0.0587448000, 0.0726447000, 0.1034380000, 0.1719780000, 0.3266720000, 0.6832420000", \
                        "0.0654155000, 0.0715418000, 0.0853749000, 0.1163200000, 0.1853700000, 0.3409730000, 0.6976760000", \
                        "0.0971292000, 0.1033530000, 0.1167740000, 0.1472390000, 0.2163880000, 0.3726830000, 0.7298460000", \
                        "0.1534410000, 0.1631750000, 0.1829740000, 0.2201760000, 0.2894500000, 0.4456450000, 0.8031630000", \
                        "0.2454430000, 0.2607300000, 0.2916980000, 0.3501570000, 0.4502240000, 0.6158420000, 0.9727530000", \
                        "0.3997860000, 0.4229140000, 0.4707900000, 0.5624510000, 0.7210630000, 0.9738230000, 1.3669400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1141551000, 0.1223957000, 0.1413690000, 0.1848305000, 0.2836440000, 0.5077000000, 1.0191230000", \
                        "0.1142321000, 0.1224697000, 0.1414448000, 0.1848940000, 0.2836650000, 0.5076650000, 1.0191040000", \
                        "0.1141750000, 0.1224020000, 0.1414280000, 0.1849070000, 0.2837070000, 0.5076450000, 1.0191040000", \
                        "0.1240180000, 0.1302840000, 0.1459550000, 0.1857510000, 0.2837170000, 0.5076170000, 1.0191560000", \
                        "0.1621430000, 0.1664380000, 0.1777720000, 0.2079080000, 0.2910150000, 0.5075800000, 1.0191400000", \
                        "0.2572590000, 0.2608760000, 0.2704200000, 0.2942830000, 0.3543240000, 0.5317460000, 1.0190900000", \
                        "0.4169900000, 0.4229200000, 0.4374900000, 0.4715600000, 0.5449600000, 0.6914400000, 1.0844400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0644847000, 0.0689509000, 0.0789070000, 0.1007790000, 0.1487100000, 0.2558010000, 0.4987630000", \
                        "0.0688080000, 0.0732821000, 0.0832726000, 0.1052430000, 0.1532630000, 0.2600160000, 0.5029890000", \
                        "0.0791355000, 0.0836012000, 0.0936021000, 0.1156200000, 0.1638520000, 0.2705000000, 0.5135610000", \
                        "0.1043840000, 0.1085000000, 0.1181000000, 0.1399010000, 0.1881050000, 0.2951420000, 0.5383890000", \
                        "0.1503610000, 0.1567220000, 0.1690840000, 0.1953550000, 0.2453640000, 0.3517100000, 0.5951460000", \
                        "0.2081270000, 0.2164630000, 0.2357360000, 0.2750220000, 0.3490370000, 0.4812760000, 0.7266200000", \
                        "0.2596810000, 0.2734520000, 0.3016230000, 0.3608850000, 0.4746890000, 0.6759020000, 1.0130800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0643565000, 0.0695118000, 0.0812887000, 0.1081104000, 0.1694164000, 0.3101130000, 0.6686410000", \
                        "0.0643468000, 0.0695014000, 0.0812810000, 0.1081155000, 0.1694150000, 0.3101680000, 0.6686710000", \
                        "0.0630480000, 0.0685110000, 0.0808130000, 0.1079450000, 0.1693300000, 0.3100140000, 0.6687060000", \
                        "0.0674990000, 0.0721930000, 0.0828790000, 0.1082690000, 0.1686490000, 0.3098580000, 0.6686090000", \
                        "0.0954020000, 0.1007000000, 0.1105690000, 0.1326520000, 0.1827530000, 0.3114870000, 0.6686770000", \
                        "0.1455660000, 0.1530140000, 0.1678330000, 0.1985720000, 0.2553990000, 0.3655240000, 0.6819820000", \
                        "0.2329200000, 0.2442900000, 0.2676800000, 0.3134500000, 0.3969200000, 0.5412400000, 0.8363600000");
                }
            }
            timing () {
                related_pin : "PIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0519131000, 0.0560620000, 0.0654553000, 0.0868211000, 0.1363150000, 0.2502840000, 0.5123030000", \
                        "0.0551676000, 0.0593879000, 0.0689305000, 0.0905580000, 0.1400880000, 0.2531730000, 0.5152790000", \
                        "0.0660490000, 0.0702556000, 0.0798285000, 0.1016480000, 0.1515840000, 0.2658410000, 0.5280490000", \
                        "0.0942122000, 0.0990109000, 0.1087490000, 0.1299240000, 0.1796050000, 0.2943840000, 0.5568490000", \
                        "0.1392350000, 0.1463780000, 0.1616680000, 0.1911860000, 0.2458530000, 0.3593140000, 0.6217290000", \
                        "0.2089340000, 0.2191860000, 0.2418990000, 0.2869170000, 0.3691350000, 0.5092730000, 0.7710650000", \
                        "0.3176190000, 0.3332810000, 0.3660800000, 0.4327880000, 0.5565570000, 0.7686040000, 1.1112800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0503460000, 0.0563047000, 0.0701481000, 0.1021221000, 0.1748432000, 0.3379420000, 0.7058070000", \
                        "0.0503817000, 0.0563570000, 0.0702422000, 0.1022533000, 0.1749040000, 0.3379170000, 0.7059010000", \
                        "0.0503250000, 0.0563150000, 0.0701960000, 0.1023470000, 0.1750730000, 0.3379680000, 0.7058890000", \
                        "0.0611840000, 0.0656470000, 0.0768680000, 0.1049320000, 0.1743570000, 0.3377560000, 0.7058840000", \
                        "0.0868910000, 0.0930300000, 0.1072100000, 0.1336800000, 0.1892690000, 0.3381210000, 0.7056670000", \
                        "0.1321770000, 0.1403610000, 0.1575610000, 0.1922480000, 0.2589240000, 0.3842560000, 0.7111500000", \
                        "0.2087500000, 0.2212400000, 0.2472100000, 0.2971400000, 0.3876200000, 0.5445200000, 0.8317400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0595790000, 0.0648037000, 0.0758623000, 0.0991130000, 0.1496410000, 0.2647290000, 0.5273350000", \
                        "0.0620719000, 0.0673990000, 0.0788906000, 0.1030310000, 0.1546750000, 0.2699500000, 0.5330040000", \
                        "0.0688370000, 0.0740233000, 0.0854936000, 0.1102680000, 0.1633380000, 0.2795490000, 0.5430780000", \
                        "0.0844608000, 0.0899795000, 0.1019710000, 0.1263740000, 0.1799270000, 0.2978180000, 0.5625570000", \
                        "0.1084580000, 0.1155970000, 0.1304580000, 0.1603410000, 0.2191780000, 0.3384320000, 0.6048560000", \
                        "0.1351770000, 0.1458000000, 0.1682440000, 0.2116250000, 0.2896490000, 0.4295360000, 0.7024790000", \
                        "0.1494840000, 0.1660810000, 0.2005450000, 0.2671220000, 0.3856240000, 0.5826770000, 0.9132220000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0374337000, 0.0429593000, 0.0557203000, 0.0852047000, 0.1531340000, 0.3095940000, 0.6686790000", \
                        "0.0374128000, 0.0429527000, 0.0557403000, 0.0852320000, 0.1532490000, 0.3096120000, 0.6686660000", \
                        "0.0371930000, 0.0427740000, 0.0556300000, 0.0852430000, 0.1531350000, 0.3094800000, 0.6685870000", \
                        "0.0431040000, 0.0477150000, 0.0589500000, 0.0863390000, 0.1530640000, 0.3093880000, 0.6686680000", \
                        "0.0620440000, 0.0670380000, 0.0787720000, 0.1039600000, 0.1626210000, 0.3110740000, 0.6685470000", \
                        "0.1011900000, 0.1075510000, 0.1216850000, 0.1505910000, 0.2105210000, 0.3427710000, 0.6761220000", \
                        "0.1723000000, 0.1812600000, 0.2009600000, 0.2408600000, 0.3160700000, 0.4591000000, 0.7608700000");
                }
            }
            timing () {
                related_pin : "GJN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0722914000, 0.0769712000, 0.0873874000, 0.1103200000, 0.1610410000, 0.2757660000, 0.5378090000", \
                        "0.0777075000, 0.0824363000, 0.0929615000, 0.1161180000, 0.1670940000, 0.2811270000, 0.5432040000", \
                        "0.0909347000, 0.0956763000, 0.1062580000, 0.1295720000, 0.1809230000, 0.2957090000, 0.5578860000", \
                        "0.1198200000, 0.1244960000, 0.1349870000, 0.1582500000, 0.2097200000, 0.3250740000, 0.5874010000", \
                        "0.1734250000, 0.1791420000, 0.1919870000, 0.2186350000, 0.2719370000, 0.3874460000, 0.6500590000", \
                        "0.2606490000, 0.2696120000, 0.2880110000, 0.3252190000, 0.3958500000, 0.5271430000, 0.7916440000", \
                        "0.3908460000, 0.4049150000, 0.4351410000, 0.4947920000, 0.6037750000, 0.7899430000, 1.1085600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0589136000, 0.0648108000, 0.0783563000, 0.1092590000, 0.1794400000, 0.3393830000, 0.7061090000", \
                        "0.0590812000, 0.0649771000, 0.0785053000, 0.1093710000, 0.1795200000, 0.3395130000, 0.7061080000", \
                        "0.0591350000, 0.0650350000, 0.0785400000, 0.1093960000, 0.1795400000, 0.3395470000, 0.7061000000", \
                        "0.0608480000, 0.0664770000, 0.0792990000, 0.1095870000, 0.1794110000, 0.3395500000, 0.7060370000", \
                        "0.0782110000, 0.0835990000, 0.0949700000, 0.1214670000, 0.1858130000, 0.3398340000, 0.7061020000", \
                        "0.1198770000, 0.1256530000, 0.1393750000, 0.1680960000, 0.2293930000, 0.3652750000, 0.7099200000", \
                        "0.2072600000, 0.2151400000, 0.2323100000, 0.2685400000, 0.3405000000, 0.4819700000, 0.7842200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0809240000, 0.0853697000, 0.0953087000, 0.1171700000, 0.1652230000, 0.2720660000, 0.5131850000", \
                        "0.0850284000, 0.0894911000, 0.0994736000, 0.1214030000, 0.1694670000, 0.2753270000, 0.5165020000", \
                        "0.0939964000, 0.0984993000, 0.1085490000, 0.1306970000, 0.1790920000, 0.2857760000, 0.5270380000", \
                        "0.1140860000, 0.1186330000, 0.1286330000, 0.1506800000, 0.1993580000, 0.3067120000, 0.5482130000", \
                        "0.1532020000, 0.1588030000, 0.1702980000, 0.1952220000, 0.2460130000, 0.3536040000, 0.5957230000", \
                        "0.2120870000, 0.2189340000, 0.2356760000, 0.2690380000, 0.3344730000, 0.4581530000, 0.7045390000", \
                        "0.2762950000, 0.2871580000, 0.3121280000, 0.3625930000, 0.4602550000, 0.6345540000, 0.9372480000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0645168000, 0.0696635000, 0.0814230000, 0.1082059000, 0.1694580000, 0.3099900000, 0.6338990000", \
                        "0.0645077000, 0.0696487000, 0.0814031000, 0.1082200000, 0.1693650000, 0.3101130000, 0.6339650000", \
                        "0.0642190000, 0.0694050000, 0.0812160000, 0.1080930000, 0.1693930000, 0.3101110000, 0.6339900000", \
                        "0.0656810000, 0.0705640000, 0.0818910000, 0.1079750000, 0.1687810000, 0.3098850000, 0.6338690000", \
                        "0.0826170000, 0.0877700000, 0.0976780000, 0.1209100000, 0.1763260000, 0.3108160000, 0.6337550000", \
                        "0.1232020000, 0.1289540000, 0.1412380000, 0.1671240000, 0.2224250000, 0.3416670000, 0.6416870000", \
                        "0.1976600000, 0.2057200000, 0.2236600000, 0.2600500000, 0.3297800000, 0.4621700000, 0.7339700000");
                }
            }
            internal_power () {
                related_pin : "GIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0166093586, 0.0166717330, 0.0167491610, 0.0168120529, 0.0168262475, 0.0165852676, 0.0158474588", \
                        "0.0163950343, 0.0164666861, 0.0165830058, 0.0166977243, 0.0167112434, 0.0166068800, 0.0159053382", \
                        "0.0161680750, 0.0162273987, 0.0163402363, 0.0164999934, 0.0165960611, 0.0163333427, 0.0156765545", \
                        "0.0160736297, 0.0161015829, 0.0161722835, 0.0162799904, 0.0164115731, 0.0163463339, 0.0157829061", \
                        "0.0162456392, 0.0162438607, 0.0162584558, 0.0162154011, 0.0163033852, 0.0162646995, 0.0157898962", \
                        "0.0168288391, 0.0168000909, 0.0167270231, 0.0166656901, 0.0165131244, 0.0162803174, 0.0158612465", \
                        "0.0181874323, 0.0181078218, 0.0179662357, 0.0177335201, 0.0174275227, 0.0170306123, 0.0164058261");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0104799110, 0.0105210262, 0.0105994925, 0.0106646621, 0.0109154593, 0.0111267330, 0.0050923726", \
                        "0.0104118615, 0.0104531923, 0.0105326759, 0.0106784330, 0.0108117000, 0.0110975208, 0.0050651659", \
                        "0.0103136196, 0.0103544034, 0.0104374105, 0.0105926038, 0.0108033898, 0.0109995943, 0.0050161918", \
                        "0.0101780379, 0.0102165278, 0.0103017002, 0.0104545673, 0.0106839647, 0.0109585426, 0.0049899053", \
                        "0.0100889903, 0.0101199959, 0.0101850131, 0.0103099757, 0.0105247970, 0.0108391722, 0.0049056777", \
                        "0.0102417554, 0.0102357435, 0.0102679564, 0.0103255833, 0.0104669561, 0.0107168774, 0.0047833736", \
                        "0.0111306180, 0.0111003990, 0.0110543754, 0.0109789654, 0.0109045872, 0.0109085574, 0.0047850590");
                }
            }
            internal_power () {
                related_pin : "PIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0333561990, 0.0334104954, 0.0335033305, 0.0336235694, 0.0337992271, 0.0339270140, 0.0341450355", \
                        "0.0330347648, 0.0331125938, 0.0332519789, 0.0334505796, 0.0336115115, 0.0338312704, 0.0341064803", \
                        "0.0326331869, 0.0327200401, 0.0328862217, 0.0331496694, 0.0334306737, 0.0335329127, 0.0338138516", \
                        "0.0323580581, 0.0324170964, 0.0325554453, 0.0328170887, 0.0331864511, 0.0335942823, 0.0339636894", \
                        "0.0323947071, 0.0324317671, 0.0325244509, 0.0326621309, 0.0329627488, 0.0334383280, 0.0338837102", \
                        "0.0330444613, 0.0330477816, 0.0330584919, 0.0330982156, 0.0332042090, 0.0334398404, 0.0338232634", \
                        "0.0353798126, 0.0353154391, 0.0351983093, 0.0349971360, 0.0347228280, 0.0344679437, 0.0343450668");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0077283356, -0.0074767162, -0.0071450913, -0.0067896218, -0.0064815094, -0.0064344914, -0.0063953788", \
                        "-0.0084047560, -0.0081195538, -0.0076380143, -0.0070448137, -0.0065586731, -0.0061261677, -0.0059679118", \
                        "-0.0093211126, -0.0090727506, -0.0085779881, -0.0078066350, -0.0069913576, -0.0064553711, -0.0060996085", \
                        "-0.0101676967, -0.0100067330, -0.0096336589, -0.0089427087, -0.0079324308, -0.0069246227, -0.0062597441", \
                        "-0.0107219294, -0.0106355148, -0.0104206533, -0.0100023721, -0.0091714017, -0.0080037155, -0.0069214238", \
                        "-0.0106887102, -0.0106728534, -0.0105969050, -0.0104357166, -0.0100271163, -0.0091963866, -0.0079848274", \
                        "-0.0090707047, -0.0091577511, -0.0092959761, -0.0094856050, -0.0096151956, -0.0094896304, -0.0088652669");
                }
            }
            internal_power () {
                related_pin : "GJN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0271209895, 0.0271440293, 0.0271796609, 0.0272468876, 0.0273150726, 0.0274368010, 0.0274258962", \
                        "0.0269182925, 0.0269575360, 0.0270258171, 0.0271081289, 0.0272179419, 0.0273547958, 0.0274213941", \
                        "0.0267011411, 0.0267439294, 0.0268267626, 0.0269530752, 0.0270955183, 0.0271520430, 0.0272267162", \
                        "0.0265716077, 0.0266117860, 0.0266645912, 0.0267851683, 0.0269548671, 0.0270789156, 0.0271938778", \
                        "0.0265772507, 0.0265981663, 0.0266191538, 0.0266603187, 0.0268339431, 0.0270292843, 0.0271940165", \
                        "0.0266346673, 0.0266323687, 0.0266672947, 0.0267034617, 0.0267841244, 0.0269086221, 0.0270885977", \
                        "0.0270709213, 0.0270526705, 0.0270343332, 0.0270110049, 0.0269982801, 0.0270268444, 0.0270984939");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0067267725, 0.0067544112, 0.0068133228, 0.0068473436, 0.0071775457, 0.0073233601, 0.0075145186", \
                        "0.0064738533, 0.0065137709, 0.0065883381, 0.0067505153, 0.0068630917, 0.0070641436, 0.0072592020", \
                        "0.0061203320, 0.0061726100, 0.0062724103, 0.0064565067, 0.0066951460, 0.0068737151, 0.0071180287", \
                        "0.0056780203, 0.0057272940, 0.0058492371, 0.0060565852, 0.0063579423, 0.0067009249, 0.0070086288", \
                        "0.0052863474, 0.0053369412, 0.0054533672, 0.0056121679, 0.0059279430, 0.0063724109, 0.0067913610", \
                        "0.0051976396, 0.0052225826, 0.0052795406, 0.0053907896, 0.0056117669, 0.0060041190, 0.0064915131", \
                        "0.0060806934, 0.0060669760, 0.0060464133, 0.0060094028, 0.0059992987, 0.0060890711, 0.0063721483");
                }
            }
        }
        pin ("P") {
            direction : "output";
            function : "!(PIN|PJN)";
            max_capacitance : 0.0741677000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "PIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0426838000, 0.0479762000, 0.0599163000, 0.0868324000, 0.1471680000, 0.2831640000, 0.5942520000", \
                        "0.0459298000, 0.0511190000, 0.0630404000, 0.0901069000, 0.1505210000, 0.2856400000, 0.5969070000", \
                        "0.0572750000, 0.0620860000, 0.0734683000, 0.1003290000, 0.1610730000, 0.2972810000, 0.6086980000", \
                        "0.0823621000, 0.0886979000, 0.1016710000, 0.1269200000, 0.1871720000, 0.3239730000, 0.6356810000", \
                        "0.1194110000, 0.1289740000, 0.1484620000, 0.1850520000, 0.2497640000, 0.3855710000, 0.6973940000", \
                        "0.1746720000, 0.1888480000, 0.2178240000, 0.2731570000, 0.3697840000, 0.5302340000, 0.8405070000", \
                        "0.2593120000, 0.2794720000, 0.3214490000, 0.4029670000, 0.5485660000, 0.7894090000, 1.1731900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0523275000, 0.0597421000, 0.0764811000, 0.1138389000, 0.1965173000, 0.3824410000, 0.8076950000", \
                        "0.0517786000, 0.0592527000, 0.0761487000, 0.1137241000, 0.1965790000, 0.3824100000, 0.8076410000", \
                        "0.0516240000, 0.0584910000, 0.0750640000, 0.1129590000, 0.1965090000, 0.3824110000, 0.8076410000", \
                        "0.0644810000, 0.0696210000, 0.0824800000, 0.1148540000, 0.1951080000, 0.3824610000, 0.8076590000", \
                        "0.0846430000, 0.0928870000, 0.1104140000, 0.1426210000, 0.2077960000, 0.3814760000, 0.8076480000", \
                        "0.1295590000, 0.1381750000, 0.1584910000, 0.1987680000, 0.2754910000, 0.4218520000, 0.8098300000", \
                        "0.2079700000, 0.2212500000, 0.2497800000, 0.3052800000, 0.4055500000, 0.5813000000, 0.9138200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0485890000, 0.0533703000, 0.0636580000, 0.0851863000, 0.1311790000, 0.2327490000, 0.4644930000", \
                        "0.0512974000, 0.0560173000, 0.0663403000, 0.0882786000, 0.1347800000, 0.2362980000, 0.4682990000", \
                        "0.0601482000, 0.0647086000, 0.0748451000, 0.0969272000, 0.1442340000, 0.2471880000, 0.4797300000", \
                        "0.0811472000, 0.0867190000, 0.0981462000, 0.1201610000, 0.1674980000, 0.2716910000, 0.5052580000", \
                        "0.1085690000, 0.1170300000, 0.1344020000, 0.1671770000, 0.2244930000, 0.3293320000, 0.5638340000", \
                        "0.1399690000, 0.1528960000, 0.1791100000, 0.2291420000, 0.3168650000, 0.4602180000, 0.7009760000", \
                        "0.1676490000, 0.1866330000, 0.2258750000, 0.3012750000, 0.4347960000, 0.6546250000, 0.9994080000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0278697000, 0.0329322000, 0.0444977000, 0.0707399000, 0.1301000000, 0.2652620000, 0.5742750000", \
                        "0.0279093000, 0.0329794000, 0.0445594000, 0.0707790000, 0.1300650000, 0.2652920000, 0.5743480000", \
                        "0.0279680000, 0.0329780000, 0.0446040000, 0.0707860000, 0.1301430000, 0.2651610000, 0.5742920000", \
                        "0.0395560000, 0.0431780000, 0.0517880000, 0.0739250000, 0.1301770000, 0.2651430000, 0.5742930000", \
                        "0.0674700000, 0.0732350000, 0.0848180000, 0.1063300000, 0.1503120000, 0.2682000000, 0.5741820000", \
                        "0.1142230000, 0.1227960000, 0.1406600000, 0.1732320000, 0.2304300000, 0.3300360000, 0.5887220000", \
                        "0.1917800000, 0.2048700000, 0.2319500000, 0.2831200000, 0.3710900000, 0.5140100000, 0.7481700000");
                }
            }
            timing () {
                related_pin : "PJN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0681617000, 0.0735725000, 0.0855904000, 0.1122510000, 0.1717990000, 0.3076170000, 0.6186440000", \
                        "0.0737790000, 0.0792028000, 0.0912859000, 0.1180780000, 0.1778250000, 0.3128100000, 0.6238540000", \
                        "0.0873098000, 0.0927108000, 0.1048080000, 0.1317150000, 0.1917850000, 0.3274490000, 0.6385380000", \
                        "0.1173970000, 0.1229140000, 0.1349630000, 0.1618060000, 0.2219760000, 0.3581460000, 0.6693580000", \
                        "0.1720020000, 0.1794780000, 0.1949820000, 0.2263850000, 0.2880620000, 0.4243640000, 0.7358520000", \
                        "0.2594670000, 0.2707650000, 0.2948460000, 0.3410320000, 0.4247770000, 0.5749780000, 0.8873010000", \
                        "0.3867430000, 0.4059790000, 0.4456720000, 0.5214860000, 0.6540280000, 0.8714520000, 1.2332000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0580764000, 0.0646601000, 0.0800361000, 0.1155945000, 0.1968220000, 0.3823110000, 0.8076900000", \
                        "0.0580859000, 0.0646672000, 0.0800340000, 0.1155890000, 0.1968900000, 0.3823730000, 0.8076930000", \
                        "0.0580840000, 0.0646510000, 0.0800150000, 0.1156070000, 0.1969240000, 0.3824280000, 0.8076970000", \
                        "0.0600340000, 0.0661140000, 0.0809510000, 0.1157290000, 0.1968960000, 0.3824090000, 0.8076500000", \
                        "0.0799580000, 0.0854640000, 0.0978710000, 0.1275870000, 0.2013540000, 0.3822310000, 0.8076470000", \
                        "0.1263450000, 0.1326940000, 0.1475920000, 0.1792990000, 0.2463030000, 0.4028440000, 0.8082600000", \
                        "0.2224300000, 0.2307100000, 0.2496800000, 0.2900000000, 0.3700200000, 0.5258600000, 0.8709300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0707716000, 0.0750699000, 0.0846606000, 0.1057200000, 0.1520340000, 0.2558780000, 0.4905360000", \
                        "0.0751258000, 0.0794374000, 0.0890785000, 0.1102290000, 0.1566550000, 0.2600120000, 0.4947160000", \
                        "0.0855869000, 0.0899584000, 0.0996224000, 0.1209370000, 0.1676090000, 0.2711160000, 0.5058480000", \
                        "0.1108570000, 0.1150490000, 0.1247440000, 0.1462950000, 0.1931180000, 0.2971450000, 0.5320500000", \
                        "0.1620580000, 0.1679410000, 0.1802280000, 0.2047790000, 0.2531640000, 0.3571380000, 0.5921830000", \
                        "0.2313450000, 0.2390760000, 0.2578000000, 0.2960040000, 0.3678040000, 0.4955410000, 0.7316470000", \
                        "0.3102200000, 0.3228390000, 0.3511070000, 0.4085150000, 0.5191840000, 0.7155350000, 1.0403000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0609486000, 0.0660604000, 0.0776510000, 0.1038895000, 0.1638462000, 0.3011780000, 0.6174530000", \
                        "0.0609914000, 0.0661072000, 0.0776994000, 0.1039286000, 0.1638220000, 0.3013990000, 0.6174740000", \
                        "0.0607090000, 0.0659140000, 0.0776110000, 0.1039050000, 0.1639040000, 0.3014600000, 0.6173950000", \
                        "0.0630120000, 0.0676730000, 0.0785250000, 0.1037450000, 0.1637050000, 0.3012140000, 0.6174730000", \
                        "0.0908850000, 0.0953660000, 0.1062940000, 0.1264300000, 0.1760680000, 0.3027330000, 0.6174330000", \
                        "0.1430600000, 0.1503870000, 0.1652070000, 0.1955110000, 0.2502270000, 0.3547560000, 0.6288510000", \
                        "0.2312200000, 0.2424600000, 0.2664300000, 0.3127500000, 0.3954200000, 0.5359000000, 0.7775200000");
                }
            }
            internal_power () {
                related_pin : "PIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0342296100, 0.0343450683, 0.0344991447, 0.0346319220, 0.0346130911, 0.0345985380, 0.0344347350", \
                        "0.0339876104, 0.0340969659, 0.0342706188, 0.0344493574, 0.0344449240, 0.0344790147, 0.0345004289", \
                        "0.0337726896, 0.0338532847, 0.0340019264, 0.0342109541, 0.0343521210, 0.0342194294, 0.0341322247", \
                        "0.0336827422, 0.0337167014, 0.0337968965, 0.0339586708, 0.0341656237, 0.0343490744, 0.0343526043", \
                        "0.0338488957, 0.0338476994, 0.0338519705, 0.0338915873, 0.0339945926, 0.0342052542, 0.0342876494", \
                        "0.0346290352, 0.0345721068, 0.0344471912, 0.0343172201, 0.0342183927, 0.0341999065, 0.0342360096", \
                        "0.0369608290, 0.0367944706, 0.0364898499, 0.0360346750, 0.0355086952, 0.0350166318, 0.0346418835");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0188884861, -0.0186094861, -0.0181429036, -0.0175801987, -0.0169502433, -0.0169378146, -0.0168692516", \
                        "-0.0193117042, -0.0190512453, -0.0185686663, -0.0179030692, -0.0172738999, -0.0168267718, -0.0166105891", \
                        "-0.0199047384, -0.0196937908, -0.0192678998, -0.0185297768, -0.0177098611, -0.0172383882, -0.0168082315", \
                        "-0.0205404857, -0.0203893636, -0.0200674726, -0.0194491831, -0.0184674973, -0.0174694202, -0.0167490591", \
                        "-0.0209287298, -0.0208608664, -0.0206988051, -0.0203401222, -0.0195574116, -0.0184174247, -0.0173191484", \
                        "-0.0206166952, -0.0206247681, -0.0206135766, -0.0205422487, -0.0202666511, -0.0194767035, -0.0182988207", \
                        "-0.0186983430, -0.0188064138, -0.0189963418, -0.0192720527, -0.0195463787, -0.0195981028, -0.0190898608");
                }
            }
            internal_power () {
                related_pin : "PJN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0217918083, 0.0218174475, 0.0218422139, 0.0218885358, 0.0219054798, 0.0218468638, 0.0216567008", \
                        "0.0217007925, 0.0217302299, 0.0217799372, 0.0218208340, 0.0219336745, 0.0219247652, 0.0217130404", \
                        "0.0216074395, 0.0216340862, 0.0216854608, 0.0217654682, 0.0218122002, 0.0217548678, 0.0216024577", \
                        "0.0215393129, 0.0215496390, 0.0215876920, 0.0216223811, 0.0216508789, 0.0215842173, 0.0214578036", \
                        "0.0214957952, 0.0215072581, 0.0215304460, 0.0215552635, 0.0216368421, 0.0216424833, 0.0215661329", \
                        "0.0215094018, 0.0215086938, 0.0215291597, 0.0215412404, 0.0215604209, 0.0216033142, 0.0215703945", \
                        "0.0217057341, 0.0216781296, 0.0216406338, 0.0216131638, 0.0216051636, 0.0216164734, 0.0215986158");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0067343465, 0.0067583877, 0.0068036362, 0.0068223926, 0.0070885206, 0.0072386340, 0.0074423456", \
                        "0.0065632814, 0.0065935469, 0.0066547089, 0.0067803950, 0.0068361444, 0.0070679806, 0.0072745884", \
                        "0.0062966129, 0.0063360871, 0.0064127744, 0.0065527267, 0.0067537366, 0.0068883472, 0.0071421190", \
                        "0.0059143701, 0.0059552743, 0.0060460638, 0.0062187792, 0.0064765386, 0.0067616631, 0.0070502847", \
                        "0.0056055553, 0.0056335967, 0.0057006252, 0.0058646833, 0.0061178335, 0.0064949991, 0.0068808896", \
                        "0.0055870821, 0.0056205106, 0.0056739737, 0.0057324906, 0.0059043410, 0.0062227319, 0.0066544005", \
                        "0.0065541495, 0.0065314623, 0.0065071517, 0.0064433531, 0.0063774056, 0.0063954568, 0.0065995086");
                }
            }
        }
    }
}
