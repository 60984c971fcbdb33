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
            capacitance : 0.0035594361;
            rise_capacitance : 0.0035384222;
            fall_capacitance : 0.0035804500;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("GJ") {
            direction : "input";
            capacitance : 0.0041993944;
            rise_capacitance : 0.0041906778;
            fall_capacitance : 0.0042081111;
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
                    values("0.0439586000, 0.0488129000, 0.0596415000, 0.0834706000, 0.1409560000, 0.2779030000, 0.5920850000", \
                        "0.0480352000, 0.0528708000, 0.0637406000, 0.0877661000, 0.1450730000, 0.2816180000, 0.5956460000", \
                        "0.0600306000, 0.0646235000, 0.0752042000, 0.0991527000, 0.1561890000, 0.2934280000, 0.6078150000", \
                        "0.0893487000, 0.0943963000, 0.1048270000, 0.1269810000, 0.1825780000, 0.3205140000, 0.6352540000", \
                        "0.1344320000, 0.1420760000, 0.1578170000, 0.1886330000, 0.2456280000, 0.3823120000, 0.6971920000", \
                        "0.2011620000, 0.2127480000, 0.2366110000, 0.2837030000, 0.3688660000, 0.5274340000, 0.8404780000", \
                        "0.2999430000, 0.3168340000, 0.3525300000, 0.4233890000, 0.5536560000, 0.7889250000, 1.1739800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0584912000, 0.0646935000, 0.0788694000, 0.1163442000, 0.2006659000, 0.3891300000, 0.8192410000", \
                        "0.0579915000, 0.0642828000, 0.0786243000, 0.1161123000, 0.2006300000, 0.3891140000, 0.8192440000", \
                        "0.0566540000, 0.0626170000, 0.0770060000, 0.1149800000, 0.2003650000, 0.3890970000, 0.8192280000", \
                        "0.0659430000, 0.0707060000, 0.0831040000, 0.1161680000, 0.1982540000, 0.3890890000, 0.8192480000", \
                        "0.0891800000, 0.0961580000, 0.1114000000, 0.1437440000, 0.2105470000, 0.3876280000, 0.8192190000", \
                        "0.1354990000, 0.1425600000, 0.1612460000, 0.2003840000, 0.2779590000, 0.4267910000, 0.8206600000", \
                        "0.2150300000, 0.2275300000, 0.2535300000, 0.3081100000, 0.4087500000, 0.5860800000, 0.9228300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0441004000, 0.0487398000, 0.0586292000, 0.0793406000, 0.1239320000, 0.2253710000, 0.4576070000", \
                        "0.0471330000, 0.0517858000, 0.0619183000, 0.0833837000, 0.1290410000, 0.2306370000, 0.4634050000", \
                        "0.0564380000, 0.0608811000, 0.0708158000, 0.0925408000, 0.1392950000, 0.2418940000, 0.4745030000", \
                        "0.0774462000, 0.0829408000, 0.0942761000, 0.1159220000, 0.1629280000, 0.2667760000, 0.5004120000", \
                        "0.1048410000, 0.1130680000, 0.1299560000, 0.1626930000, 0.2200060000, 0.3244300000, 0.5591200000", \
                        "0.1364960000, 0.1485480000, 0.1745710000, 0.2241430000, 0.3116150000, 0.4552510000, 0.6963140000", \
                        "0.1650650000, 0.1835120000, 0.2219320000, 0.2964180000, 0.4295530000, 0.6495690000, 0.9949080000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0385124000, 0.0435143000, 0.0549517000, 0.0810151000, 0.1402184000, 0.2748570000, 0.5839790000", \
                        "0.0384161000, 0.0434380000, 0.0549211000, 0.0809921000, 0.1402250000, 0.2750840000, 0.5839880000", \
                        "0.0380640000, 0.0429500000, 0.0546170000, 0.0809070000, 0.1402390000, 0.2748860000, 0.5838980000", \
                        "0.0509020000, 0.0540610000, 0.0624550000, 0.0841730000, 0.1401080000, 0.2750940000, 0.5840170000", \
                        "0.0856830000, 0.0901710000, 0.0995990000, 0.1195570000, 0.1611750000, 0.2784960000, 0.5839650000", \
                        "0.1428510000, 0.1494510000, 0.1638830000, 0.1924130000, 0.2453120000, 0.3412960000, 0.5987990000", \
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
                    values("0.0770893000, 0.0826993000, 0.0950342000, 0.1220340000, 0.1820760000, 0.3189140000, 0.6331410000", \
                        "0.0823894000, 0.0880523000, 0.1005260000, 0.1277760000, 0.1880490000, 0.3243660000, 0.6384670000", \
                        "0.0954850000, 0.1011350000, 0.1136290000, 0.1410740000, 0.2018410000, 0.3389000000, 0.6530900000", \
                        "0.1258010000, 0.1313380000, 0.1436990000, 0.1711120000, 0.2320740000, 0.3697150000, 0.6842840000", \
                        "0.1837390000, 0.1908820000, 0.2056830000, 0.2362520000, 0.2980400000, 0.4359480000, 0.7508330000", \
                        "0.2766540000, 0.2870530000, 0.3095930000, 0.3539280000, 0.4358560000, 0.5856160000, 0.9012970000", \
                        "0.4124700000, 0.4304270000, 0.4678230000, 0.5402650000, 0.6690210000, 0.8836550000, 1.2454800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0626964000, 0.0692065000, 0.0844102000, 0.1198240000, 0.2015720000, 0.3891820000, 0.8192330000", \
                        "0.0627680000, 0.0692650000, 0.0844430000, 0.1198500000, 0.2015720000, 0.3890500000, 0.8192460000", \
                        "0.0627630000, 0.0692720000, 0.0844690000, 0.1198650000, 0.2016070000, 0.3892290000, 0.8192530000", \
                        "0.0633660000, 0.0697630000, 0.0846240000, 0.1199200000, 0.2016830000, 0.3890850000, 0.8191660000", \
                        "0.0807330000, 0.0858430000, 0.0985950000, 0.1293060000, 0.2050990000, 0.3892290000, 0.8191700000", \
                        "0.1256620000, 0.1322990000, 0.1469420000, 0.1786920000, 0.2468300000, 0.4075900000, 0.8195700000", \
                        "0.2202500000, 0.2288300000, 0.2479900000, 0.2885000000, 0.3691900000, 0.5270900000, 0.8789400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0789007000, 0.0835935000, 0.0940383000, 0.1169490000, 0.1671560000, 0.2792290000, 0.5327910000", \
                        "0.0829131000, 0.0876191000, 0.0981100000, 0.1211340000, 0.1714260000, 0.2829500000, 0.5366650000", \
                        "0.0926385000, 0.0973586000, 0.1079010000, 0.1310680000, 0.1816570000, 0.2935070000, 0.5469850000", \
                        "0.1161580000, 0.1208200000, 0.1312790000, 0.1545040000, 0.2052720000, 0.3177200000, 0.5713960000", \
                        "0.1655140000, 0.1716870000, 0.1840380000, 0.2100670000, 0.2611240000, 0.3735440000, 0.6273960000", \
                        "0.2304490000, 0.2383250000, 0.2571690000, 0.2958920000, 0.3699500000, 0.5034600000, 0.7574490000", \
                        "0.2968940000, 0.3094760000, 0.3373720000, 0.3951550000, 0.5070080000, 0.7086290000, 1.0476000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0727507000, 0.0783411000, 0.0910389000, 0.1197744000, 0.1853930000, 0.3364340000, 0.6849540000", \
                        "0.0726815000, 0.0782835000, 0.0909855000, 0.1197802000, 0.1853070000, 0.3365490000, 0.6848830000", \
                        "0.0719610000, 0.0776870000, 0.0905350000, 0.1195440000, 0.1853470000, 0.3364910000, 0.6848990000", \
                        "0.0727430000, 0.0779930000, 0.0902860000, 0.1185420000, 0.1847250000, 0.3363260000, 0.6849390000", \
                        "0.0979170000, 0.1037230000, 0.1146320000, 0.1385380000, 0.1950770000, 0.3368540000, 0.6848850000", \
                        "0.1492850000, 0.1560990000, 0.1722300000, 0.2035560000, 0.2644020000, 0.3850280000, 0.6941790000", \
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
                    values("0.0755927000, 0.0804562000, 0.0912246000, 0.1148210000, 0.1668960000, 0.2847950000, 0.5553290000", \
                        "0.0812038000, 0.0860865000, 0.0969199000, 0.1206490000, 0.1729140000, 0.2902160000, 0.5604560000", \
                        "0.0945854000, 0.0994780000, 0.1103460000, 0.1342040000, 0.1868060000, 0.3048920000, 0.5751710000", \
                        "0.1237240000, 0.1285760000, 0.1393880000, 0.1632360000, 0.2159980000, 0.3345190000, 0.6049890000", \
                        "0.1780750000, 0.1840700000, 0.1969410000, 0.2237310000, 0.2779920000, 0.3967450000, 0.6673720000", \
                        "0.2668540000, 0.2756270000, 0.2941200000, 0.3312410000, 0.4021070000, 0.5354340000, 0.8075410000", \
                        "0.3988620000, 0.4129240000, 0.4427110000, 0.5022010000, 0.6113140000, 0.7983810000, 1.1219600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0635481000, 0.0691714000, 0.0822913000, 0.1128620000, 0.1836650000, 0.3467540000, 0.7212920000", \
                        "0.0635331000, 0.0691607000, 0.0822850000, 0.1128870000, 0.1837000000, 0.3466700000, 0.7212150000", \
                        "0.0634200000, 0.0690730000, 0.0822350000, 0.1128610000, 0.1836320000, 0.3468180000, 0.7212730000", \
                        "0.0643660000, 0.0698420000, 0.0826000000, 0.1129600000, 0.1838140000, 0.3466140000, 0.7212800000", \
                        "0.0805980000, 0.0855710000, 0.0969720000, 0.1237180000, 0.1887080000, 0.3470000000, 0.7212130000", \
                        "0.1207820000, 0.1265790000, 0.1391460000, 0.1681090000, 0.2298750000, 0.3700730000, 0.7242700000", \
                        "0.2066400000, 0.2140600000, 0.2309800000, 0.2665700000, 0.3386500000, 0.4825900000, 0.7937500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0895646000, 0.0942579000, 0.1047170000, 0.1276400000, 0.1779520000, 0.2898910000, 0.5434010000", \
                        "0.0935580000, 0.0982655000, 0.1087660000, 0.1318030000, 0.1820450000, 0.2935860000, 0.5465640000", \
                        "0.1022320000, 0.1069650000, 0.1175250000, 0.1407120000, 0.1913540000, 0.3032870000, 0.5571360000", \
                        "0.1216430000, 0.1264950000, 0.1371260000, 0.1603760000, 0.2114480000, 0.3239800000, 0.5777490000", \
                        "0.1619540000, 0.1674750000, 0.1793770000, 0.2043500000, 0.2568700000, 0.3701040000, 0.6244240000", \
                        "0.2232050000, 0.2313940000, 0.2472210000, 0.2806180000, 0.3465120000, 0.4736370000, 0.7314630000", \
                        "0.2945450000, 0.3050940000, 0.3296080000, 0.3799640000, 0.4774890000, 0.6531320000, 0.9633030000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0730731000, 0.0786315000, 0.0912580000, 0.1199218000, 0.1853820000, 0.3365330000, 0.6848350000", \
                        "0.0730704000, 0.0786320000, 0.0912600000, 0.1199350000, 0.1853850000, 0.3363040000, 0.6849480000", \
                        "0.0728870000, 0.0784660000, 0.0911540000, 0.1199030000, 0.1853780000, 0.3364830000, 0.6849420000", \
                        "0.0733870000, 0.0787120000, 0.0912610000, 0.1196110000, 0.1853750000, 0.3365210000, 0.6848440000", \
                        "0.0883290000, 0.0933990000, 0.1048300000, 0.1303790000, 0.1912900000, 0.3371300000, 0.6848310000", \
                        "0.1273570000, 0.1340970000, 0.1473420000, 0.1751180000, 0.2343390000, 0.3654400000, 0.6916330000", \
                        "0.2032200000, 0.2117400000, 0.2305800000, 0.2685600000, 0.3417300000, 0.4832100000, 0.7774800000");
                }
            }
            internal_power () {
                related_pin : "GI";
                when : "!PI&!GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0209907979, 0.0210830647, 0.0212072023, 0.0213058883, 0.0213927050, 0.0213941423, 0.0213311533", \
                        "0.0207014593, 0.0207989091, 0.0209571974, 0.0211241190, 0.0211773788, 0.0213557696, 0.0213555587", \
                        "0.0204400006, 0.0205173174, 0.0206597712, 0.0208661768, 0.0210304470, 0.0209882095, 0.0209554645", \
                        "0.0203095122, 0.0203506910, 0.0204283452, 0.0205733382, 0.0208037895, 0.0209892493, 0.0211300872", \
                        "0.0204337604, 0.0204333370, 0.0204569592, 0.0205627342, 0.0205753118, 0.0208479750, 0.0210640020", \
                        "0.0211640854, 0.0211198712, 0.0210360601, 0.0209369061, 0.0208499715, 0.0208452084, 0.0209715821", \
                        "0.0234858525, 0.0233436190, 0.0230868803, 0.0226823413, 0.0221797126, 0.0216909353, 0.0213615754");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0047086500, -0.0044642231, -0.0040902776, -0.0036941659, -0.0033879439, -0.0032895379, -0.0031049138", \
                        "-0.0054127583, -0.0051651698, -0.0047086215, -0.0040972586, -0.0036116760, -0.0031485671, -0.0029085512", \
                        "-0.0062023530, -0.0060116454, -0.0056055670, -0.0049107883, -0.0040525748, -0.0034828248, -0.0030877060", \
                        "-0.0068729265, -0.0067628390, -0.0064929215, -0.0059396853, -0.0050330650, -0.0040370305, -0.0033077121", \
                        "-0.0071406241, -0.0070918270, -0.0069784463, -0.0067068220, -0.0060996825, -0.0050865889, -0.0040073687", \
                        "-0.0066488244, -0.0066841509, -0.0066936399, -0.0066893873, -0.0065396831, -0.0060188679, -0.0050221159", \
                        "-0.0045425819, -0.0046691954, -0.0048756427, -0.0051920552, -0.0055534456, -0.0057696652, -0.0055580474");
                }
            }
            internal_power () {
                related_pin : "GI";
                when : "!PI&GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0209534731, 0.0210365894, 0.0211413066, 0.0211883108, 0.0210754223, 0.0204189052, 0.0183137031", \
                        "0.0206641197, 0.0207558055, 0.0208967408, 0.0210195387, 0.0209220918, 0.0204137901, 0.0184030450", \
                        "0.0204057585, 0.0204781070, 0.0206084633, 0.0207760783, 0.0207972276, 0.0201876302, 0.0182077474", \
                        "0.0202761892, 0.0203099847, 0.0203875072, 0.0205210072, 0.0206166912, 0.0202527554, 0.0184780094", \
                        "0.0203959996, 0.0204022069, 0.0204236691, 0.0204493469, 0.0204803100, 0.0202732829, 0.0187293366", \
                        "0.0210676870, 0.0210185587, 0.0209457551, 0.0208490601, 0.0207406617, 0.0205013576, 0.0192712520", \
                        "0.0231862995, 0.0230566136, 0.0228267024, 0.0224623813, 0.0220044361, 0.0215102729, 0.0205004182");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0045122445, -0.0042630069, -0.0038791814, -0.0034980807, -0.0032336863, -0.0031269675, -0.0028728891", \
                        "-0.0050590926, -0.0047972819, -0.0043330103, -0.0037206755, -0.0031871487, -0.0027757655, -0.0024571926", \
                        "-0.0057312825, -0.0055111863, -0.0050727943, -0.0043363445, -0.0034855998, -0.0028982618, -0.0025137219", \
                        "-0.0064028584, -0.0062626444, -0.0059375576, -0.0052884330, -0.0043016493, -0.0032931220, -0.0025843340", \
                        "-0.0068316761, -0.0067599973, -0.0065827745, -0.0062049761, -0.0054139282, -0.0042547192, -0.0031551208", \
                        "-0.0065287111, -0.0065452134, -0.0065268488, -0.0064496943, -0.0061485600, -0.0053650995, -0.0041558147", \
                        "-0.0046271054, -0.0047395390, -0.0049234100, -0.0051946770, -0.0054650321, -0.0054957870, -0.0049630859");
                }
            }
            internal_power () {
                related_pin : "GI";
                when : "PI&!GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0246795311, 0.0247435543, 0.0248358393, 0.0249098669, 0.0249380339, 0.0247098518, 0.0238327476", \
                        "0.0244433109, 0.0245132158, 0.0246306025, 0.0247594205, 0.0247762312, 0.0246904724, 0.0238947957", \
                        "0.0241999852, 0.0242597556, 0.0243723350, 0.0245372244, 0.0246482699, 0.0244235563, 0.0236331260", \
                        "0.0240296766, 0.0240598886, 0.0241385623, 0.0242822895, 0.0244543868, 0.0244415167, 0.0238227970", \
                        "0.0240863145, 0.0240979099, 0.0241404002, 0.0241664260, 0.0242697356, 0.0243685782, 0.0238886427", \
                        "0.0246829229, 0.0246474175, 0.0246173594, 0.0245458951, 0.0244790996, 0.0244317498, 0.0240705348", \
                        "0.0266970622, 0.0266011333, 0.0264201961, 0.0261248395, 0.0257205519, 0.0253059098, 0.0247848592");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0044980857, -0.0042475255, -0.0038623928, -0.0034717931, -0.0032019251, -0.0031004105, -0.0028551160", \
                        "-0.0050850512, -0.0048258684, -0.0043591048, -0.0037450021, -0.0032193593, -0.0027870980, -0.0024840484", \
                        "-0.0058047032, -0.0055959664, -0.0051634595, -0.0044211669, -0.0035678758, -0.0029876394, -0.0025949173", \
                        "-0.0065048055, -0.0063626645, -0.0060579468, -0.0054182595, -0.0044428935, -0.0034319099, -0.0027151975", \
                        "-0.0068922867, -0.0068277839, -0.0066685334, -0.0063364872, -0.0055717532, -0.0044378009, -0.0033337490", \
                        "-0.0065717254, -0.0065733851, -0.0065618348, -0.0065054278, -0.0062478779, -0.0055266131, -0.0043621145", \
                        "-0.0046342889, -0.0047297905, -0.0049152073, -0.0051866374, -0.0054802382, -0.0055652388, -0.0051156922");
                }
            }
            internal_power () {
                related_pin : "PI";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0234524280, 0.0234833135, 0.0235061047, 0.0235074315, 0.0233014711, 0.0227331239, 0.0205324163", \
                        "0.0232784268, 0.0233215899, 0.0233849065, 0.0234065937, 0.0233029022, 0.0227524137, 0.0206179221", \
                        "0.0230769681, 0.0231183092, 0.0231911987, 0.0232678473, 0.0231988494, 0.0226255157, 0.0204814974", \
                        "0.0229250693, 0.0229471572, 0.0229965302, 0.0230539244, 0.0230185514, 0.0224620954, 0.0204617854", \
                        "0.0228655994, 0.0228817388, 0.0228823988, 0.0229091170, 0.0229216468, 0.0225569641, 0.0207977931", \
                        "0.0228376636, 0.0228419231, 0.0228578286, 0.0228957436, 0.0229044570, 0.0227083565, 0.0213489471", \
                        "0.0230046987, 0.0229860897, 0.0229794138, 0.0229681114, 0.0229695050, 0.0229494858, 0.0222254886");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0078035726, 0.0078276178, 0.0078730593, 0.0078905518, 0.0082009887, 0.0083341296, 0.0085931888", \
                        "0.0076400872, 0.0076720777, 0.0077294926, 0.0078675522, 0.0079273124, 0.0081814837, 0.0084334980", \
                        "0.0073814526, 0.0074185024, 0.0074949363, 0.0076334191, 0.0078516050, 0.0080057726, 0.0082842784", \
                        "0.0070167306, 0.0070621116, 0.0071467561, 0.0073136414, 0.0075771020, 0.0078866846, 0.0081943805", \
                        "0.0067226796, 0.0067485624, 0.0068278859, 0.0069650814, 0.0072278457, 0.0076194556, 0.0080263325", \
                        "0.0068271531, 0.0068498964, 0.0068678129, 0.0069232853, 0.0070739358, 0.0073896947, 0.0078229232", \
                        "0.0080686771, 0.0080440727, 0.0079867892, 0.0078900019, 0.0077718639, 0.0077196551, 0.0078731248");
                }
            }
            internal_power () {
                related_pin : "GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0288784352, 0.0288890815, 0.0288893201, 0.0289074097, 0.0287546311, 0.0287013787, 0.0278195374", \
                        "0.0287641537, 0.0287815711, 0.0288139601, 0.0288125751, 0.0288290685, 0.0287181053, 0.0278311419", \
                        "0.0286436400, 0.0286626136, 0.0287009596, 0.0287476568, 0.0287523575, 0.0285787500, 0.0276572005", \
                        "0.0285481440, 0.0285642507, 0.0286027855, 0.0286404743, 0.0286638178, 0.0285023922, 0.0276455092", \
                        "0.0285323081, 0.0285485751, 0.0285418512, 0.0285602805, 0.0286387047, 0.0285438501, 0.0278668760", \
                        "0.0285263734, 0.0285216926, 0.0285736499, 0.0286003143, 0.0286354420, 0.0286079485, 0.0281545673", \
                        "0.0288416887, 0.0288136568, 0.0288090470, 0.0287830072, 0.0287665762, 0.0287890630, 0.0285854509");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0061844530, 0.0062045326, 0.0062370553, 0.0063302833, 0.0066317806, 0.0067150185, 0.0069670322", \
                        "0.0059570710, 0.0059831952, 0.0060403342, 0.0061779537, 0.0062866670, 0.0064493074, 0.0066904922", \
                        "0.0056442765, 0.0056827647, 0.0057588741, 0.0059076824, 0.0061088972, 0.0063051951, 0.0065652104", \
                        "0.0052579450, 0.0052960317, 0.0053895654, 0.0055663462, 0.0058135742, 0.0061228484, 0.0064597390", \
                        "0.0048905181, 0.0049337278, 0.0050307301, 0.0051790904, 0.0054471575, 0.0058552452, 0.0062713426", \
                        "0.0048381838, 0.0048702627, 0.0049025678, 0.0049860554, 0.0051883466, 0.0055524788, 0.0060166804", \
                        "0.0057299427, 0.0057294069, 0.0056977740, 0.0056616371, 0.0056521803, 0.0057230324, 0.0059796783");
                }
            }
        }
    }
}
