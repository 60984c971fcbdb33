/* itc_gryi_1__tt_025C_1v80, written by python -m itty_carry.liberty from build/char/tt/itc_gryi_1.json */
library ("itc_gryi_1__tt_025C_1v80") {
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
    cell ("itc_gryi_1") {
        area : 15.0144000000;
        cell_leakage_power : 0.0193541040;
        leakage_power () {
            when : "!GI&!PI&!GJ";
            value : 0.0066322080;
        }
        leakage_power () {
            when : "!GI&!PI&GJ";
            value : 0.0067432860;
        }
        leakage_power () {
            when : "!GI&PI&!GJ";
            value : 0.0117567180;
        }
        leakage_power () {
            when : "!GI&PI&GJ";
            value : 0.0345520800;
        }
        leakage_power () {
            when : "GI&!PI&!GJ";
            value : 0.0237877200;
        }
        leakage_power () {
            when : "GI&!PI&GJ";
            value : 0.0237879000;
        }
        leakage_power () {
            when : "GI&PI&!GJ";
            value : 0.0237877200;
        }
        leakage_power () {
            when : "GI&PI&GJ";
            value : 0.0237852000;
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
        pin ("GI") {
            direction : "input";
            capacitance : 0.0058051389;
            rise_capacitance : 0.0058032222;
            fall_capacitance : 0.0058070556;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("PI") {
            direction : "input";
            capacitance : 0.0035599000;
            rise_capacitance : 0.0035391333;
            fall_capacitance : 0.0035806667;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("GJ") {
            direction : "input";
            capacitance : 0.0042000389;
            rise_capacitance : 0.0041914667;
            fall_capacitance : 0.0042086111;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("GN") {
            direction : "output";
            function : "!(GI|(PI&GJ))";
            max_capacitance : 0.0741677000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GI";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0439586000, 0.0488129000, 0.0596415000, 0.0834706000, 0.1409560000, 0.2778170000, 0.5920850000", \
                        "0.0480352000, 0.0528708000, 0.0637406000, 0.0877661000, 0.1450730000, 0.2813140000, 0.5956460000", \
                        "0.0600306000, 0.0646235000, 0.0752042000, 0.0991527000, 0.1561890000, 0.2933840000, 0.6078150000", \
                        "0.0893487000, 0.0943963000, 0.1048270000, 0.1269810000, 0.1825780000, 0.3205200000, 0.6352540000", \
                        "0.1344560000, 0.1421200000, 0.1577860000, 0.1886270000, 0.2456250000, 0.3823120000, 0.6971920000", \
                        "0.2011440000, 0.2127970000, 0.2366390000, 0.2837000000, 0.3688660000, 0.5274340000, 0.8404780000", \
                        "0.2999430000, 0.3168340000, 0.3525300000, 0.4233890000, 0.5536560000, 0.7889250000, 1.1739800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0584912000, 0.0646935000, 0.0788694000, 0.1109844000, 0.2006659000, 0.3891620000, 0.8192410000", \
                        "0.0579915000, 0.0642828000, 0.0786243000, 0.1108893000, 0.2006300000, 0.3891210000, 0.8192440000", \
                        "0.0566540000, 0.0626170000, 0.0770060000, 0.1100690000, 0.2003650000, 0.3890950000, 0.8192280000", \
                        "0.0659430000, 0.0707060000, 0.0823760000, 0.1110260000, 0.1982540000, 0.3890880000, 0.8192480000", \
                        "0.0890180000, 0.0960010000, 0.1104880000, 0.1377180000, 0.2106390000, 0.3876280000, 0.8192190000", \
                        "0.1354050000, 0.1425340000, 0.1613080000, 0.1958740000, 0.2637390000, 0.4267910000, 0.8206600000", \
                        "0.2150300000, 0.2275300000, 0.2535300000, 0.3045300000, 0.3955500000, 0.5860800000, 0.9228300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0441004000, 0.0487398000, 0.0586292000, 0.0793406000, 0.1239320000, 0.2256810000, 0.4576070000", \
                        "0.0471330000, 0.0517858000, 0.0619183000, 0.0833837000, 0.1290410000, 0.2310050000, 0.4634050000", \
                        "0.0564380000, 0.0608811000, 0.0708158000, 0.0925408000, 0.1392950000, 0.2419690000, 0.4745030000", \
                        "0.0774462000, 0.0829408000, 0.0942761000, 0.1159220000, 0.1629280000, 0.2667780000, 0.5004120000", \
                        "0.1048210000, 0.1130410000, 0.1299690000, 0.1626640000, 0.2199940000, 0.3244300000, 0.5591200000", \
                        "0.1364810000, 0.1485830000, 0.1745340000, 0.2241550000, 0.3116150000, 0.4552510000, 0.6963140000", \
                        "0.1650650000, 0.1835120000, 0.2219320000, 0.2964180000, 0.4295530000, 0.6495690000, 0.9949080000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0385124000, 0.0435143000, 0.0549517000, 0.0810151000, 0.1402184000, 0.2751190000, 0.5839790000", \
                        "0.0384161000, 0.0434380000, 0.0549211000, 0.0809921000, 0.1402250000, 0.2750750000, 0.5839880000", \
                        "0.0380640000, 0.0429500000, 0.0546170000, 0.0809070000, 0.1402390000, 0.2748900000, 0.5838980000", \
                        "0.0509020000, 0.0540610000, 0.0527690000, 0.0737120000, 0.1401080000, 0.2750940000, 0.5840170000", \
                        "0.0857180000, 0.0901770000, 0.0996340000, 0.1196270000, 0.1611830000, 0.2784960000, 0.5839650000", \
                        "0.1427690000, 0.1494680000, 0.1638360000, 0.1923870000, 0.2453120000, 0.3412960000, 0.5987990000", \
                        "0.2372000000, 0.2473000000, 0.2688600000, 0.3125100000, 0.3930400000, 0.5297900000, 0.7596400000");
                }
            }
            timing () {
                related_pin : "PI";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0770893000, 0.0826993000, 0.0950342000, 0.1220340000, 0.1820760000, 0.3189450000, 0.6331410000", \
                        "0.0823894000, 0.0880523000, 0.1005260000, 0.1277760000, 0.1880490000, 0.3241450000, 0.6384670000", \
                        "0.0954850000, 0.1011350000, 0.1136290000, 0.1410740000, 0.2018410000, 0.3388510000, 0.6530900000", \
                        "0.1258010000, 0.1313380000, 0.1436990000, 0.1711120000, 0.2320740000, 0.3697340000, 0.6842840000", \
                        "0.1837630000, 0.1909010000, 0.2056980000, 0.2362560000, 0.2980370000, 0.4359480000, 0.7508330000", \
                        "0.2766630000, 0.2870620000, 0.3095890000, 0.3539090000, 0.4358560000, 0.5856160000, 0.9012970000", \
                        "0.4124700000, 0.4304270000, 0.4678230000, 0.5402650000, 0.6690210000, 0.8836550000, 1.2454800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0626964000, 0.0692065000, 0.0844102000, 0.1198240000, 0.2015720000, 0.3891570000, 0.8192330000", \
                        "0.0627680000, 0.0692650000, 0.0844430000, 0.1198500000, 0.2015720000, 0.3890580000, 0.8192460000", \
                        "0.0627630000, 0.0692720000, 0.0844690000, 0.1198650000, 0.2016070000, 0.3892290000, 0.8192530000", \
                        "0.0633660000, 0.0697630000, 0.0846240000, 0.1199200000, 0.2016830000, 0.3890850000, 0.8191660000", \
                        "0.0807560000, 0.0858130000, 0.0985640000, 0.1292680000, 0.2051620000, 0.3892290000, 0.8191700000", \
                        "0.1256930000, 0.1323210000, 0.1469270000, 0.1787510000, 0.2468300000, 0.4075900000, 0.8195700000", \
                        "0.2202500000, 0.2288300000, 0.2479900000, 0.2885000000, 0.3691900000, 0.5270900000, 0.8789400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0789007000, 0.0835935000, 0.0940383000, 0.1169490000, 0.1671560000, 0.2792450000, 0.5327910000", \
                        "0.0829131000, 0.0876191000, 0.0981100000, 0.1211340000, 0.1714260000, 0.2830450000, 0.5366650000", \
                        "0.0926385000, 0.0973586000, 0.1079010000, 0.1310680000, 0.1816570000, 0.2935430000, 0.5469850000", \
                        "0.1161580000, 0.1208200000, 0.1312790000, 0.1545040000, 0.2052720000, 0.3177230000, 0.5713960000", \
                        "0.1655300000, 0.1717640000, 0.1840740000, 0.2099950000, 0.2611240000, 0.3735440000, 0.6273960000", \
                        "0.2305460000, 0.2383570000, 0.2572210000, 0.2959750000, 0.3699500000, 0.5034600000, 0.7574490000", \
                        "0.2968940000, 0.3094760000, 0.3373720000, 0.3951550000, 0.5070080000, 0.7086290000, 1.0476000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0727507000, 0.0783411000, 0.0910389000, 0.1197744000, 0.1853930000, 0.3365280000, 0.6849540000", \
                        "0.0726815000, 0.0782835000, 0.0909855000, 0.1197802000, 0.1853070000, 0.3365490000, 0.6848830000", \
                        "0.0719610000, 0.0776870000, 0.0905350000, 0.1195440000, 0.1853470000, 0.3364900000, 0.6848990000", \
                        "0.0727430000, 0.0779930000, 0.0902860000, 0.1185420000, 0.1847250000, 0.3363270000, 0.6849390000", \
                        "0.0979820000, 0.1037830000, 0.1145780000, 0.1385110000, 0.1951090000, 0.3368540000, 0.6848850000", \
                        "0.1492600000, 0.1561500000, 0.1721390000, 0.2036620000, 0.2644020000, 0.3850280000, 0.6941790000", \
                        "0.2358700000, 0.2471300000, 0.2709900000, 0.3182000000, 0.4047400000, 0.5573400000, 0.8353400000");
                }
            }
            timing () {
                related_pin : "GJ";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0755927000, 0.0804562000, 0.0912246000, 0.1148210000, 0.1668960000, 0.2847540000, 0.5553290000", \
                        "0.0812038000, 0.0860865000, 0.0969199000, 0.1206490000, 0.1729140000, 0.2899040000, 0.5604560000", \
                        "0.0945854000, 0.0994780000, 0.1103460000, 0.1342040000, 0.1868060000, 0.3048460000, 0.5751710000", \
                        "0.1237240000, 0.1285760000, 0.1393880000, 0.1632360000, 0.2159980000, 0.3345300000, 0.6049890000", \
                        "0.1781000000, 0.1840390000, 0.1969510000, 0.2237380000, 0.2779890000, 0.3967450000, 0.6673720000", \
                        "0.2668210000, 0.2756540000, 0.2941350000, 0.3312150000, 0.4021070000, 0.5354340000, 0.8075410000", \
                        "0.3988620000, 0.4129240000, 0.4427110000, 0.5022010000, 0.6113140000, 0.7983810000, 1.1219600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0635481000, 0.0691714000, 0.0822913000, 0.1128620000, 0.1836650000, 0.3467740000, 0.7212920000", \
                        "0.0635331000, 0.0691607000, 0.0822850000, 0.1128870000, 0.1837000000, 0.3466800000, 0.7212150000", \
                        "0.0634200000, 0.0690730000, 0.0822350000, 0.1128610000, 0.1836320000, 0.3468170000, 0.7212730000", \
                        "0.0643660000, 0.0698420000, 0.0826000000, 0.1129600000, 0.1838140000, 0.3466130000, 0.7212800000", \
                        "0.0806130000, 0.0855620000, 0.0969690000, 0.1237080000, 0.1887540000, 0.3470000000, 0.7212130000", \
                        "0.1206990000, 0.1266090000, 0.1392640000, 0.1680950000, 0.2298750000, 0.3700730000, 0.7242700000", \
                        "0.2066400000, 0.2140600000, 0.2309800000, 0.2665700000, 0.3386500000, 0.4825900000, 0.7937500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0895646000, 0.0942579000, 0.1047170000, 0.1276400000, 0.1779520000, 0.2899300000, 0.5434010000", \
                        "0.0935580000, 0.0982655000, 0.1087660000, 0.1318030000, 0.1820450000, 0.2931150000, 0.5465640000", \
                        "0.1022320000, 0.1069650000, 0.1175250000, 0.1407120000, 0.1913540000, 0.3034140000, 0.5571360000", \
                        "0.1216430000, 0.1264950000, 0.1371260000, 0.1603760000, 0.2114480000, 0.3240040000, 0.5777490000", \
                        "0.1620180000, 0.1673640000, 0.1794360000, 0.2043740000, 0.2568700000, 0.3701040000, 0.6244240000", \
                        "0.2231570000, 0.2314630000, 0.2471300000, 0.2806620000, 0.3465120000, 0.4736370000, 0.7314630000", \
                        "0.2945450000, 0.3050940000, 0.3296080000, 0.3799640000, 0.4774890000, 0.6531320000, 0.9633030000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0730731000, 0.0786315000, 0.0912580000, 0.1199218000, 0.1853820000, 0.3363960000, 0.6848350000", \
                        "0.0730704000, 0.0786320000, 0.0912600000, 0.1199350000, 0.1853850000, 0.3363170000, 0.6849480000", \
                        "0.0728870000, 0.0784660000, 0.0911540000, 0.1199030000, 0.1853780000, 0.3364860000, 0.6849420000", \
                        "0.0733870000, 0.0787120000, 0.0912610000, 0.1196110000, 0.1853750000, 0.3365210000, 0.6848440000", \
                        "0.0883550000, 0.0933150000, 0.1048820000, 0.1303620000, 0.1913230000, 0.3371300000, 0.6848310000", \
                        "0.1274550000, 0.1341020000, 0.1473160000, 0.1751560000, 0.2343390000, 0.3654400000, 0.6916330000", \
                        "0.2032200000, 0.2117400000, 0.2305800000, 0.2685600000, 0.3417300000, 0.4832100000, 0.7774800000");
                }
            }
            internal_power () {
                related_pin : "GI";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0247058317, 0.0247719158, 0.0248699941, 0.0249613181, 0.0212351115, 0.0209890164, 0.0200853603", \
                        "0.0244682950, 0.0245395206, 0.0246632112, 0.0248071451, 0.0210816259, 0.0209414033, 0.0201518685", \
                        "0.0242226594, 0.0242842018, 0.0244007292, 0.0245796296, 0.0209428382, 0.0207154583, 0.0199134408", \
                        "0.0240488442, 0.0240798941, 0.0241627455, 0.0243167428, 0.0207334339, 0.0207193145, 0.0200872815", \
                        "0.0240980949, 0.0241105677, 0.0241564558, 0.0241915763, 0.0205538487, 0.0206171444, 0.0201276228", \
                        "0.0246904764, 0.0246553060, 0.0246267996, 0.0245570382, 0.0245014719, 0.0206806683, 0.0202773142", \
                        "0.0267004484, 0.0266050211, 0.0264248610, 0.0261310097, 0.0257314977, 0.0215425932, 0.0209633403");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0044978950, -0.0042476317, -0.0038693070, -0.0034502563, -0.0031891832, -0.0030187263, -0.0028601645", \
                        "-0.0050851810, -0.0048247538, -0.0043602276, -0.0037456037, -0.0032192375, -0.0027176182, -0.0024834136", \
                        "-0.0058046569, -0.0055960107, -0.0051450332, -0.0044239063, -0.0035678910, -0.0029924995, -0.0025944103", \
                        "-0.0065049067, -0.0063624880, -0.0059375589, -0.0052884211, -0.0044432505, -0.0034277856, -0.0027145242", \
                        "-0.0068896117, -0.0068256046, -0.0066682491, -0.0063360226, -0.0055754215, -0.0044378116, -0.0033331416", \
                        "-0.0065716794, -0.0065740913, -0.0065610970, -0.0065093987, -0.0062470129, -0.0055275970, -0.0043546899", \
                        "-0.0046344462, -0.0047297824, -0.0049151869, -0.0051892822, -0.0054785019, -0.0055650102, -0.0051142932");
                }
            }
            internal_power () {
                related_pin : "PI";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0234909987, 0.0235274850, 0.0235656102, 0.0236096471, 0.0235563059, 0.0233601501, 0.0224976659", \
                        "0.0233145457, 0.0233633389, 0.0234411143, 0.0235077601, 0.0235343899, 0.0234235658, 0.0225751814", \
                        "0.0231079565, 0.0231541897, 0.0232362916, 0.0233464930, 0.0234151198, 0.0232956456, 0.0224013594", \
                        "0.0229470535, 0.0229728378, 0.0230317677, 0.0231210573, 0.0231975678, 0.0230292195, 0.0222889333", \
                        "0.0228715531, 0.0228858542, 0.0228993936, 0.0229439979, 0.0230347761, 0.0230092179, 0.0224058695", \
                        "0.0228377069, 0.0228434341, 0.0228610577, 0.0228952830, 0.0229325133, 0.0229515388, 0.0225279804", \
                        "0.0230044474, 0.0229867065, 0.0229796482, 0.0229628735, 0.0229756637, 0.0229958065, 0.0227826646");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0078542260, 0.0078783769, 0.0079164372, 0.0079386204, 0.0082432314, 0.0084104390, 0.0086696259", \
                        "0.0076920885, 0.0077217826, 0.0077777538, 0.0079155206, 0.0079898694, 0.0082342595, 0.0085063877", \
                        "0.0074286139, 0.0074671173, 0.0075475341, 0.0076916718, 0.0079124979, 0.0081039320, 0.0083572192", \
                        "0.0070603712, 0.0071073404, 0.0071949934, 0.0073661778, 0.0076361525, 0.0079404687, 0.0082662032", \
                        "0.0067613048, 0.0067913778, 0.0068694771, 0.0070135766, 0.0072772217, 0.0076816002, 0.0080958130", \
                        "0.0068513176, 0.0068769704, 0.0068983874, 0.0069648000, 0.0071270189, 0.0074411155, 0.0078885010", \
                        "0.0080832854, 0.0080607116, 0.0080053124, 0.0079176030, 0.0078004166, 0.0077659778, 0.0079289849");
                }
            }
            internal_power () {
                related_pin : "GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0289159296, 0.0289294760, 0.0289359584, 0.0289646417, 0.0289700709, 0.0289291997, 0.0287295731", \
                        "0.0288002643, 0.0288209503, 0.0288586460, 0.0288927920, 0.0289510649, 0.0290075337, 0.0287493716", \
                        "0.0286766200, 0.0286978315, 0.0287456100, 0.0288104353, 0.0288677055, 0.0289157705, 0.0285551008", \
                        "0.0285752073, 0.0285929774, 0.0286362152, 0.0286885836, 0.0287586494, 0.0287124447, 0.0284904068", \
                        "0.0285439871, 0.0285547332, 0.0285656260, 0.0285893849, 0.0287009549, 0.0287487975, 0.0285892626", \
                        "0.0285361737, 0.0285325447, 0.0285872678, 0.0285977130, 0.0286444265, 0.0287205921, 0.0286495927", \
                        "0.0288500869, 0.0288236262, 0.0288196220, 0.0287829646, 0.0287911344, 0.0288131447, 0.0287932305");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0062349921, 0.0062587548, 0.0063299979, 0.0063155056, 0.0066534049, 0.0067741039, 0.0070480032", \
                        "0.0060046811, 0.0060364748, 0.0060972640, 0.0062334906, 0.0063516106, 0.0064872830, 0.0067594905", \
                        "0.0056938610, 0.0057337026, 0.0058132687, 0.0059659239, 0.0061713721, 0.0063947130, 0.0066383012", \
                        "0.0053029141, 0.0053426811, 0.0054390980, 0.0056198263, 0.0058741132, 0.0062034339, 0.0065317600", \
                        "0.0049328741, 0.0049802447, 0.0050700370, 0.0052278054, 0.0054961517, 0.0059171037, 0.0063405183", \
                        "0.0048638735, 0.0048982854, 0.0049333278, 0.0050343550, 0.0052468529, 0.0055966485, 0.0060837919", \
                        "0.0057458476, 0.0057467823, 0.0057171724, 0.0056937350, 0.0056775250, 0.0057699328, 0.0060318356");
                }
            }
        }
    }
}
