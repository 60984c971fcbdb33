/* itc_blkn_1__ss_100C_1v60, written by python -m itty_carry.liberty from build/char/ss/itc_blkn_1.json */
library ("itc_blkn_1__ss_100C_1v60") {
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
    cell ("itc_blkn_1") {
        area : 23.7728000000;
        cell_leakage_power : 0.0385563000;
        leakage_power () {
            when : "!GI_N&!PI_N&!GJ_N&!PJ_N";
            value : 0.0206129600;
        }
        leakage_power () {
            when : "!GI_N&!PI_N&!GJ_N&PJ_N";
            value : 0.0416814400;
        }
        leakage_power () {
            when : "!GI_N&!PI_N&GJ_N&!PJ_N";
            value : 0.0226747200;
        }
        leakage_power () {
            when : "!GI_N&!PI_N&GJ_N&PJ_N";
            value : 0.0437430400;
        }
        leakage_power () {
            when : "!GI_N&PI_N&!GJ_N&!PJ_N";
            value : 0.0266232000;
        }
        leakage_power () {
            when : "!GI_N&PI_N&!GJ_N&PJ_N";
            value : 0.0258854400;
        }
        leakage_power () {
            when : "!GI_N&PI_N&GJ_N&!PJ_N";
            value : 0.0266252800;
        }
        leakage_power () {
            when : "!GI_N&PI_N&GJ_N&PJ_N";
            value : 0.0258824000;
        }
        leakage_power () {
            when : "GI_N&!PI_N&!GJ_N&!PJ_N";
            value : 0.0349302400;
        }
        leakage_power () {
            when : "GI_N&!PI_N&!GJ_N&PJ_N";
            value : 0.0560075200;
        }
        leakage_power () {
            when : "GI_N&!PI_N&GJ_N&!PJ_N";
            value : 0.0552596800;
        }
        leakage_power () {
            when : "GI_N&!PI_N&GJ_N&PJ_N";
            value : 0.0763291200;
        }
        leakage_power () {
            when : "GI_N&PI_N&!GJ_N&!PJ_N";
            value : 0.0409308800;
        }
        leakage_power () {
            when : "GI_N&PI_N&!GJ_N&PJ_N";
            value : 0.0401920000;
        }
        leakage_power () {
            when : "GI_N&PI_N&GJ_N&!PJ_N";
            value : 0.0401318400;
        }
        leakage_power () {
            when : "GI_N&PI_N&GJ_N&PJ_N";
            value : 0.0393910400;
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
            capacitance : 0.0024099812;
            rise_capacitance : 0.0024104312;
            fall_capacitance : 0.0024095312;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("PI_N") {
            direction : "input";
            capacitance : 0.0111523750;
            rise_capacitance : 0.0111655000;
            fall_capacitance : 0.0111392500;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("GJ_N") {
            direction : "input";
            capacitance : 0.0043251531;
            rise_capacitance : 0.0043236062;
            fall_capacitance : 0.0043267000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("PJ_N") {
            direction : "input";
            capacitance : 0.0031827500;
            rise_capacitance : 0.0031587812;
            fall_capacitance : 0.0032067187;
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
                    values("0.0670751000, 0.0752836000, 0.0936487000, 0.1346180000, 0.2269140000, 0.4375810000, 0.9211220000", \
                        "0.0726552000, 0.0809725000, 0.0995792000, 0.1409250000, 0.2334380000, 0.4429040000, 0.9265370000", \
                        "0.0862236000, 0.0945760000, 0.1133200000, 0.1550260000, 0.2481350000, 0.4588470000, 0.9426470000", \
                        "0.1195020000, 0.1276500000, 0.1461750000, 0.1879280000, 0.2814980000, 0.4931670000, 0.9773980000", \
                        "0.1918760000, 0.2024570000, 0.2239990000, 0.2657930000, 0.3591730000, 0.5714060000, 1.0561600000", \
                        "0.3122680000, 0.3296550000, 0.3648820000, 0.4302490000, 0.5407560000, 0.7525890000, 1.2376300000", \
                        "0.5077040000, 0.5363920000, 0.5948370000, 0.7035970000, 0.8861280000, 1.1691100000, 1.6577300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1631637000, 0.1740944000, 0.1992603000, 0.2569782000, 0.3883470000, 0.6864330000, 1.3674760000", \
                        "0.1632904000, 0.1742111000, 0.1993566000, 0.2570390000, 0.3883600000, 0.6863440000, 1.3674630000", \
                        "0.1632950000, 0.1742360000, 0.1994040000, 0.2570860000, 0.3884120000, 0.6864390000, 1.3674610000", \
                        "0.1664130000, 0.1760990000, 0.1996080000, 0.2569820000, 0.3884400000, 0.6864490000, 1.3674480000", \
                        "0.1966070000, 0.2034560000, 0.2208680000, 0.2669900000, 0.3887440000, 0.6863890000, 1.3674800000", \
                        "0.2968260000, 0.2999970000, 0.3085450000, 0.3380910000, 0.4293420000, 0.6911300000, 1.3674800000", \
                        "0.4998100000, 0.5037200000, 0.5148700000, 0.5449200000, 0.6170600000, 0.8052800000, 1.3850500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1081240000, 0.1152480000, 0.1311710000, 0.1663100000, 0.2436230000, 0.4167290000, 0.8081910000", \
                        "0.1128470000, 0.1199800000, 0.1359530000, 0.1712200000, 0.2486470000, 0.4210740000, 0.8125820000", \
                        "0.1241800000, 0.1313220000, 0.1473290000, 0.1826840000, 0.2604430000, 0.4330540000, 0.8246030000", \
                        "0.1509550000, 0.1580320000, 0.1740370000, 0.2094010000, 0.2873370000, 0.4605080000, 0.8522120000", \
                        "0.2147500000, 0.2219510000, 0.2378460000, 0.2719750000, 0.3497600000, 0.5231960000, 0.9150510000", \
                        "0.3224350000, 0.3333630000, 0.3568470000, 0.4038650000, 0.4946230000, 0.6683610000, 1.0600000000", \
                        "0.4692720000, 0.4855780000, 0.5211820000, 0.5943860000, 0.7335730000, 0.9793530000, 1.3964000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1031740000, 0.1116694000, 0.1309636000, 0.1746430000, 0.2739070000, 0.5016660000, 1.0481730000", \
                        "0.1032274000, 0.1117175000, 0.1310130000, 0.1746660000, 0.2739830000, 0.5017510000, 1.0481340000", \
                        "0.1031440000, 0.1116510000, 0.1309770000, 0.1746810000, 0.2739770000, 0.5016560000, 1.0481720000", \
                        "0.1011180000, 0.1097720000, 0.1294750000, 0.1741560000, 0.2739100000, 0.5017090000, 1.0481420000", \
                        "0.1165740000, 0.1238080000, 0.1404380000, 0.1793040000, 0.2735460000, 0.5014730000, 1.0481570000", \
                        "0.1737650000, 0.1828800000, 0.2024100000, 0.2409830000, 0.3190260000, 0.5154150000, 1.0480700000", \
                        "0.2783200000, 0.2917100000, 0.3202500000, 0.3757700000, 0.4812600000, 0.6766600000, 1.1154300000");
                }
            }
            timing () {
                related_pin : "PI_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0705391000, 0.0763613000, 0.0895977000, 0.1197880000, 0.1891070000, 0.3475660000, 0.7106190000", \
                        "0.0736759000, 0.0795816000, 0.0929745000, 0.1233740000, 0.1927430000, 0.3500560000, 0.7131810000", \
                        "0.0845926000, 0.0905539000, 0.1040940000, 0.1347980000, 0.2045560000, 0.3630730000, 0.7263030000", \
                        "0.1147280000, 0.1203760000, 0.1334920000, 0.1639500000, 0.2339150000, 0.3932030000, 0.7566970000", \
                        "0.1744640000, 0.1824940000, 0.1998240000, 0.2338840000, 0.3019680000, 0.4611910000, 0.8249570000", \
                        "0.2641820000, 0.2773280000, 0.3039050000, 0.3568670000, 0.4521370000, 0.6176360000, 0.9808540000", \
                        "0.3960170000, 0.4159580000, 0.4580060000, 0.5410070000, 0.6910240000, 0.9408230000, 1.3419600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0699750000, 0.0781473000, 0.0970079000, 0.1401838000, 0.2375300000, 0.4559460000, 0.9503820000", \
                        "0.0700253000, 0.0782120000, 0.0971187000, 0.1403220000, 0.2376560000, 0.4559150000, 0.9504170000", \
                        "0.0698890000, 0.0781450000, 0.0971280000, 0.1404130000, 0.2377670000, 0.4559010000, 0.9504120000", \
                        "0.0731080000, 0.0803270000, 0.0975760000, 0.1393900000, 0.2372680000, 0.4558210000, 0.9503740000", \
                        "0.1037770000, 0.1112230000, 0.1236750000, 0.1559190000, 0.2408870000, 0.4547780000, 0.9502860000", \
                        "0.1542290000, 0.1633540000, 0.1827180000, 0.2234790000, 0.2995700000, 0.4754500000, 0.9493400000", \
                        "0.2525800000, 0.2666800000, 0.2953700000, 0.3511400000, 0.4516500000, 0.6325000000, 1.0163300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0957935000, 0.1037140000, 0.1206060000, 0.1566750000, 0.2360930000, 0.4173980000, 0.8321410000", \
                        "0.0984129000, 0.1065890000, 0.1242340000, 0.1616380000, 0.2425070000, 0.4244400000, 0.8396640000", \
                        "0.1061690000, 0.1143530000, 0.1323590000, 0.1710180000, 0.2537310000, 0.4364980000, 0.8523710000", \
                        "0.1262670000, 0.1340290000, 0.1515100000, 0.1902240000, 0.2745770000, 0.4599530000, 0.8774060000", \
                        "0.1676720000, 0.1766750000, 0.1961190000, 0.2368220000, 0.3206930000, 0.5076900000, 0.9275130000", \
                        "0.2341910000, 0.2467110000, 0.2730610000, 0.3252980000, 0.4256180000, 0.6198060000, 1.0419000000", \
                        "0.3242140000, 0.3443080000, 0.3860020000, 0.4662570000, 0.6089270000, 0.8558920000, 1.3087500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0616411000, 0.0702920000, 0.0902520000, 0.1362960000, 0.2423580000, 0.4865640000, 1.0481930000", \
                        "0.0616480000, 0.0703120000, 0.0902840000, 0.1363100000, 0.2423670000, 0.4865390000, 1.0481940000", \
                        "0.0615430000, 0.0702360000, 0.0902480000, 0.1363530000, 0.2424480000, 0.4865970000, 1.0481650000", \
                        "0.0613460000, 0.0695940000, 0.0898010000, 0.1361440000, 0.2424520000, 0.4865150000, 1.0481930000", \
                        "0.0777570000, 0.0858340000, 0.1026030000, 0.1431710000, 0.2438680000, 0.4863450000, 1.0481940000", \
                        "0.1158600000, 0.1251190000, 0.1441980000, 0.1858860000, 0.2774960000, 0.4982500000, 1.0479900000", \
                        "0.1972900000, 0.2087600000, 0.2335100000, 0.2839500000, 0.3848500000, 0.5948200000, 1.0881900000");
                }
            }
            timing () {
                related_pin : "GJ_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1035330000, 0.1100030000, 0.1244090000, 0.1561770000, 0.2264070000, 0.3851330000, 0.7482670000", \
                        "0.1094170000, 0.1159360000, 0.1304420000, 0.1623730000, 0.2327640000, 0.3902220000, 0.7533660000", \
                        "0.1236310000, 0.1302030000, 0.1448220000, 0.1769700000, 0.2478000000, 0.4065640000, 0.7697670000", \
                        "0.1559180000, 0.1624620000, 0.1770790000, 0.2092970000, 0.2804010000, 0.4399180000, 0.8032820000", \
                        "0.2225130000, 0.2295970000, 0.2450060000, 0.2773200000, 0.3485580000, 0.5083380000, 0.8719590000", \
                        "0.3376160000, 0.3470700000, 0.3679650000, 0.4108080000, 0.4948480000, 0.6589320000, 1.0231400000", \
                        "0.5191850000, 0.5350860000, 0.5684870000, 0.6354780000, 0.7588140000, 0.9765120000, 1.3677900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0806941000, 0.0885510000, 0.1065960000, 0.1478290000, 0.2418870000, 0.4571600000, 0.9506470000", \
                        "0.0808750000, 0.0887260000, 0.1067510000, 0.1479440000, 0.2419010000, 0.4571130000, 0.9506650000", \
                        "0.0809960000, 0.0888460000, 0.1068600000, 0.1480190000, 0.2419750000, 0.4571750000, 0.9506610000", \
                        "0.0807430000, 0.0885670000, 0.1066270000, 0.1478240000, 0.2419390000, 0.4570950000, 0.9506140000", \
                        "0.0893960000, 0.0966690000, 0.1127830000, 0.1518020000, 0.2422970000, 0.4571120000, 0.9506350000", \
                        "0.1291560000, 0.1366770000, 0.1534350000, 0.1910150000, 0.2709300000, 0.4669600000, 0.9507100000", \
                        "0.2193200000, 0.2292200000, 0.2503300000, 0.2949300000, 0.3845600000, 0.5650500000, 0.9902200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1349990000, 0.1420990000, 0.1579880000, 0.1930970000, 0.2704910000, 0.4433030000, 0.8347900000", \
                        "0.1394850000, 0.1466100000, 0.1625660000, 0.1978180000, 0.2752890000, 0.4473200000, 0.8388050000", \
                        "0.1504230000, 0.1575990000, 0.1736740000, 0.2090820000, 0.2868070000, 0.4593400000, 0.8509130000", \
                        "0.1736110000, 0.1808910000, 0.1970100000, 0.2326970000, 0.3109870000, 0.4845460000, 0.8764130000", \
                        "0.2261610000, 0.2339580000, 0.2498140000, 0.2850960000, 0.3636910000, 0.5378780000, 0.9303650000", \
                        "0.3239630000, 0.3334460000, 0.3537540000, 0.3966960000, 0.4836210000, 0.6602570000, 1.0538700000", \
                        "0.4781770000, 0.4918770000, 0.5211300000, 0.5819750000, 0.7000930000, 0.9205730000, 1.3378000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1036410000, 0.1120960000, 0.1313200000, 0.1748870000, 0.2739990000, 0.5017620000, 1.0261080000", \
                        "0.1036480000, 0.1121120000, 0.1313270000, 0.1749000000, 0.2740560000, 0.5016920000, 1.0261560000", \
                        "0.1035800000, 0.1120660000, 0.1313090000, 0.1748950000, 0.2740740000, 0.5016980000, 1.0261710000", \
                        "0.1027310000, 0.1112380000, 0.1307410000, 0.1745400000, 0.2739410000, 0.5017300000, 1.0261470000", \
                        "0.1094460000, 0.1176440000, 0.1352950000, 0.1767200000, 0.2735600000, 0.5013630000, 1.0260990000", \
                        "0.1455640000, 0.1540080000, 0.1724950000, 0.2121100000, 0.2988760000, 0.5100780000, 1.0258500000", \
                        "0.2255300000, 0.2360100000, 0.2587900000, 0.3065500000, 0.4029300000, 0.6016900000, 1.0649200000");
                }
            }
            internal_power () {
                related_pin : "GI_N";
                when : "!PI_N&GJ_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0133870234, 0.0134087077, 0.0134217318, 0.0133842350, 0.0132138856, 0.0125860897, 0.0108228470", \
                        "0.0132691601, 0.0133112137, 0.0133499717, 0.0133475027, 0.0131708114, 0.0126382375, 0.0108982902", \
                        "0.0130934919, 0.0131311061, 0.0131969318, 0.0132433255, 0.0131318834, 0.0125056216, 0.0107893741", \
                        "0.0129221174, 0.0129509297, 0.0130059277, 0.0130712744, 0.0130320813, 0.0125402154, 0.0108941238", \
                        "0.0128485049, 0.0128600288, 0.0128750120, 0.0129212475, 0.0129057805, 0.0125153722, 0.0110060210", \
                        "0.0129727680, 0.0129740388, 0.0129502552, 0.0129554477, 0.0129113546, 0.0125573148, 0.0112190123", \
                        "0.0133818829, 0.0133598440, 0.0133168291, 0.0132461908, 0.0131428826, 0.0128488429, 0.0117415450");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0091078582, 0.0091404628, 0.0091746242, 0.0092451172, 0.0094174087, 0.0096051048, 0.0097976284", \
                        "0.0090679214, 0.0090930872, 0.0091451739, 0.0092446553, 0.0093647485, 0.0095841486, 0.0097809814", \
                        "0.0090021940, 0.0090302571, 0.0090882385, 0.0091904832, 0.0093533088, 0.0095324986, 0.0097485742", \
                        "0.0089047467, 0.0089337788, 0.0089924869, 0.0091039779, 0.0092851409, 0.0095016834, 0.0097345294", \
                        "0.0087760695, 0.0088041073, 0.0088594311, 0.0089736160, 0.0091677852, 0.0094250316, 0.0096896767", \
                        "0.0087563672, 0.0087626808, 0.0088059040, 0.0088838313, 0.0090483357, 0.0093076019, 0.0096103515", \
                        "0.0090170333, 0.0090168258, 0.0090199942, 0.0090349758, 0.0090971806, 0.0092563228, 0.0095264811");
                }
            }
            internal_power () {
                related_pin : "GI_N";
                when : "PI_N&!GJ_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0073388475, 0.0073710752, 0.0074135077, 0.0074574775, 0.0074938023, 0.0073229996, 0.0061861278", \
                        "0.0072272542, 0.0072746188, 0.0073475955, 0.0074227258, 0.0074541483, 0.0073717914, 0.0062579630", \
                        "0.0070410260, 0.0070951608, 0.0071891269, 0.0073127057, 0.0074026232, 0.0072238104, 0.0061379740", \
                        "0.0068370990, 0.0068801944, 0.0069672020, 0.0071096214, 0.0072651572, 0.0072198573, 0.0062064467", \
                        "0.0067183733, 0.0067391356, 0.0067788988, 0.0068859735, 0.0070540686, 0.0071157945, 0.0062422997", \
                        "0.0067706704, 0.0067724277, 0.0067761067, 0.0068041616, 0.0068846040, 0.0069652068, 0.0062845233", \
                        "0.0071300584, 0.0071073047, 0.0070673618, 0.0070127861, 0.0069684036, 0.0069449793, 0.0064591767");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0043949525, 0.0044073345, 0.0044307492, 0.0044278389, 0.0044792734, 0.0044927368, 0.0044899927", \
                        "0.0043112156, 0.0043361755, 0.0043713973, 0.0044154826, 0.0044276547, 0.0044681883, 0.0044723365", \
                        "0.0041683596, 0.0042030415, 0.0042593996, 0.0043327225, 0.0044016415, 0.0044249416, 0.0044464046", \
                        "0.0039665602, 0.0040061282, 0.0040785640, 0.0041865538, 0.0043043144, 0.0043845451, 0.0044295489", \
                        "0.0038013647, 0.0038280912, 0.0038854086, 0.0039889218, 0.0041421011, 0.0042857734, 0.0043782269", \
                        "0.0037835594, 0.0037932874, 0.0038105788, 0.0038657587, 0.0039790332, 0.0041406738, 0.0042869178", \
                        "0.0041135048, 0.0040925726, 0.0040582195, 0.0040168370, 0.0040012857, 0.0040608147, 0.0041884216");
                }
            }
            internal_power () {
                related_pin : "GI_N";
                when : "PI_N&GJ_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0074035944, 0.0074384320, 0.0074821605, 0.0075284790, 0.0075648718, 0.0073813833, 0.0062062550", \
                        "0.0072598340, 0.0073081799, 0.0073822153, 0.0074604284, 0.0074935084, 0.0073964084, 0.0062459166", \
                        "0.0070617027, 0.0071121654, 0.0072012222, 0.0073232205, 0.0074177116, 0.0072368643, 0.0061169723", \
                        "0.0068856302, 0.0069209232, 0.0069939339, 0.0071196310, 0.0072669505, 0.0072207253, 0.0061785428", \
                        "0.0068055118, 0.0068207644, 0.0068486682, 0.0069325907, 0.0070708421, 0.0071127335, 0.0062049821", \
                        "0.0068811811, 0.0068801564, 0.0068781559, 0.0068935768, 0.0069465885, 0.0069858290, 0.0062532619", \
                        "0.0072567197, 0.0072328709, 0.0071901895, 0.0071298449, 0.0070722440, 0.0070175467, 0.0064672603");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0042265589, 0.0042402910, 0.0042673828, 0.0042561314, 0.0043106933, 0.0043301619, 0.0043339924", \
                        "0.0041455265, 0.0041512065, 0.0042013700, 0.0042471830, 0.0042571958, 0.0043077517, 0.0043156988", \
                        "0.0039940524, 0.0040287468, 0.0040874668, 0.0041623356, 0.0042343999, 0.0042603881, 0.0042874012", \
                        "0.0037961540, 0.0038365438, 0.0039075355, 0.0040168734, 0.0041364537, 0.0042185128, 0.0042696335", \
                        "0.0036400862, 0.0036665138, 0.0037275714, 0.0038201126, 0.0039738196, 0.0041190906, 0.0042165421", \
                        "0.0036284183, 0.0036282640, 0.0036521446, 0.0037043596, 0.0038152216, 0.0039761692, 0.0041252178", \
                        "0.0039729835, 0.0039519544, 0.0039141279, 0.0038684758, 0.0038485987, 0.0039038679, 0.0040299936");
                }
            }
            internal_power () {
                related_pin : "PI_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0267881394, 0.0268177638, 0.0268725928, 0.0269540126, 0.0270636021, 0.0272192073, 0.0273610841", \
                        "0.0266112452, 0.0266548409, 0.0267372526, 0.0268560637, 0.0269939028, 0.0271726485, 0.0273236354", \
                        "0.0263420366, 0.0264023876, 0.0265114804, 0.0266817474, 0.0268737210, 0.0270077351, 0.0271779157", \
                        "0.0260626014, 0.0261203140, 0.0262381910, 0.0264411531, 0.0267146591, 0.0270115312, 0.0272335711", \
                        "0.0259028519, 0.0259471110, 0.0260240017, 0.0261979252, 0.0265134050, 0.0268943294, 0.0271947513", \
                        "0.0259843305, 0.0260081531, 0.0260643919, 0.0261766768, 0.0263932366, 0.0267492809, 0.0271118092", \
                        "0.0266457957, 0.0266393733, 0.0266319214, 0.0266367312, 0.0266950348, 0.0268655053, 0.0271305326");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0054948363, -0.0053416222, -0.0051310001, -0.0049369500, -0.0047558338, -0.0047494376, -0.0047149885", \
                        "-0.0059042505, -0.0057033323, -0.0053982639, -0.0050357160, -0.0047518949, -0.0044804266, -0.0043915794", \
                        "-0.0065567734, -0.0063715763, -0.0060023084, -0.0054695219, -0.0049399500, -0.0046212707, -0.0044196692", \
                        "-0.0072923528, -0.0071393907, -0.0068273722, -0.0062733781, -0.0055262845, -0.0048822210, -0.0044736543", \
                        "-0.0078842736, -0.0077915871, -0.0075952887, -0.0071817288, -0.0064687740, -0.0055788356, -0.0048526883", \
                        "-0.0081831472, -0.0081420487, -0.0080386868, -0.0078172579, -0.0073591404, -0.0065623681, -0.0055990972", \
                        "-0.0079527738, -0.0079489784, -0.0079344690, -0.0078771590, -0.0077114085, -0.0073047600, -0.0065290896");
                }
            }
            internal_power () {
                related_pin : "GJ_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0214188607, 0.0214270180, 0.0214376910, 0.0214674127, 0.0214881726, 0.0215636137, 0.0215142126", \
                        "0.0213045671, 0.0213196714, 0.0213493293, 0.0213807672, 0.0214144660, 0.0215104711, 0.0214682821", \
                        "0.0211516006, 0.0211764819, 0.0212205843, 0.0212885086, 0.0213580892, 0.0213812986, 0.0213498255", \
                        "0.0210119786, 0.0210352341, 0.0210839944, 0.0211658076, 0.0212741959, 0.0213599631, 0.0213532760", \
                        "0.0209277283, 0.0209442483, 0.0209709391, 0.0210532225, 0.0211676876, 0.0213035525, 0.0213438111", \
                        "0.0209180691, 0.0209340026, 0.0209490798, 0.0209923162, 0.0210740964, 0.0212195221, 0.0213102945", \
                        "0.0209669981, 0.0209722030, 0.0209809203, 0.0210058666, 0.0210625147, 0.0211645992, 0.0212749823");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0062458676, 0.0062628815, 0.0063036365, 0.0063285058, 0.0065653061, 0.0067281526, 0.0069224853", \
                        "0.0060852496, 0.0061078333, 0.0061500220, 0.0062579601, 0.0063711696, 0.0065479997, 0.0067419698", \
                        "0.0058458772, 0.0058803497, 0.0059432848, 0.0060626353, 0.0062485623, 0.0064201444, 0.0066327029", \
                        "0.0055299935, 0.0055697867, 0.0056508916, 0.0057958814, 0.0060243419, 0.0062738759, 0.0065334437", \
                        "0.0051599044, 0.0052077995, 0.0053023825, 0.0054552242, 0.0057168298, 0.0060623809, 0.0063954411", \
                        "0.0049320550, 0.0049859535, 0.0050405403, 0.0051556051, 0.0053845484, 0.0057497598, 0.0061718813", \
                        "0.0050236691, 0.0050353582, 0.0050629297, 0.0051276146, 0.0052604152, 0.0055204849, 0.0059189084");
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
                    values("0.0595225000, 0.0668240000, 0.0833062000, 0.1204110000, 0.2035460000, 0.3911600000, 0.8207760000", \
                        "0.0624448000, 0.0697663000, 0.0863909000, 0.1237420000, 0.2069250000, 0.3936370000, 0.8233590000", \
                        "0.0731550000, 0.0802408000, 0.0967017000, 0.1342350000, 0.2178210000, 0.4055180000, 0.8353440000", \
                        "0.1033890000, 0.1099930000, 0.1249540000, 0.1613550000, 0.2451550000, 0.4336170000, 0.8637560000", \
                        "0.1530210000, 0.1639080000, 0.1860620000, 0.2279690000, 0.3095720000, 0.4983340000, 0.9288070000", \
                        "0.2242550000, 0.2415330000, 0.2765650000, 0.3417110000, 0.4543400000, 0.6483700000, 1.0786100000", \
                        "0.3177180000, 0.3449250000, 0.4005000000, 0.5045250000, 0.6823050000, 0.9671010000, 1.4263700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0740711000, 0.0839012000, 0.1061446000, 0.1559030000, 0.2666200000, 0.5170810000, 1.0913680000", \
                        "0.0736092000, 0.0835493000, 0.1059635000, 0.1558800000, 0.2666720000, 0.5170410000, 1.0913380000", \
                        "0.0721140000, 0.0821870000, 0.1049390000, 0.1554680000, 0.2666820000, 0.5170380000, 1.0913600000", \
                        "0.0776080000, 0.0858030000, 0.1054810000, 0.1531060000, 0.2660140000, 0.5170890000, 1.0913420000", \
                        "0.1056720000, 0.1163670000, 0.1330530000, 0.1700330000, 0.2676950000, 0.5167410000, 1.0913290000", \
                        "0.1565650000, 0.1668940000, 0.1896570000, 0.2359320000, 0.3244020000, 0.5322630000, 1.0913600000", \
                        "0.2613800000, 0.2768100000, 0.3079200000, 0.3680700000, 0.4786000000, 0.6829800000, 1.1420300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0755926000, 0.0833032000, 0.0998234000, 0.1344640000, 0.2089270000, 0.3744720000, 0.7525800000", \
                        "0.0781959000, 0.0859167000, 0.1026760000, 0.1380580000, 0.2132200000, 0.3785230000, 0.7570250000", \
                        "0.0873310000, 0.0949485000, 0.1117490000, 0.1478070000, 0.2244080000, 0.3917770000, 0.7709690000", \
                        "0.1140960000, 0.1212420000, 0.1374090000, 0.1732620000, 0.2509300000, 0.4203830000, 0.8009630000", \
                        "0.1688610000, 0.1789920000, 0.1997210000, 0.2386810000, 0.3153770000, 0.4861450000, 0.8686970000", \
                        "0.2518090000, 0.2675420000, 0.2998500000, 0.3605890000, 0.4655990000, 0.6422660000, 1.0257200000", \
                        "0.3750590000, 0.3999090000, 0.4509100000, 0.5470040000, 0.7128240000, 0.9786830000, 1.3948000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0503200000, 0.0587095000, 0.0777245000, 0.1205820000, 0.2174620000, 0.4383550000, 0.9455790000", \
                        "0.0503859000, 0.0587796000, 0.0778050000, 0.1206320000, 0.2174700000, 0.4384970000, 0.9455300000", \
                        "0.0503850000, 0.0587950000, 0.0778570000, 0.1207240000, 0.2175680000, 0.4384650000, 0.9455520000", \
                        "0.0525650000, 0.0598350000, 0.0776960000, 0.1205700000, 0.2175020000, 0.4384730000, 0.9455900000", \
                        "0.0834880000, 0.0899050000, 0.1023220000, 0.1340900000, 0.2199000000, 0.4383060000, 0.9455910000", \
                        "0.1432630000, 0.1529770000, 0.1726170000, 0.2099560000, 0.2777230000, 0.4555200000, 0.9455000000", \
                        "0.2473900000, 0.2626600000, 0.2939700000, 0.3518500000, 0.4515200000, 0.6172600000, 1.0044100000");
                }
            }
            timing () {
                related_pin : "PJ_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0986009000, 0.1059830000, 0.1224680000, 0.1591860000, 0.2414850000, 0.4287190000, 0.8582440000", \
                        "0.1045990000, 0.1120100000, 0.1285750000, 0.1654270000, 0.2478130000, 0.4337860000, 0.8633300000", \
                        "0.1189230000, 0.1263440000, 0.1429700000, 0.1799630000, 0.2626700000, 0.4497420000, 0.8793350000", \
                        "0.1521870000, 0.1595440000, 0.1761520000, 0.2132130000, 0.2961630000, 0.4839350000, 0.9136320000", \
                        "0.2213530000, 0.2296160000, 0.2474500000, 0.2849060000, 0.3678140000, 0.5558590000, 0.9857480000", \
                        "0.3394290000, 0.3514670000, 0.3770950000, 0.4279810000, 0.5247840000, 0.7148820000, 1.1452600000", \
                        "0.5227190000, 0.5432990000, 0.5860160000, 0.6683150000, 0.8143160000, 1.0629500000, 1.5098800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0800240000, 0.0889140000, 0.1095930000, 0.1573540000, 0.2667020000, 0.5170030000, 1.0913380000", \
                        "0.0800380000, 0.0889270000, 0.1095990000, 0.1573640000, 0.2667390000, 0.5169460000, 1.0913300000", \
                        "0.0800250000, 0.0889300000, 0.1096040000, 0.1573750000, 0.2667600000, 0.5170010000, 1.0913200000", \
                        "0.0801060000, 0.0889870000, 0.1095900000, 0.1574010000, 0.2668290000, 0.5169530000, 1.0913780000", \
                        "0.0897880000, 0.0974350000, 0.1161070000, 0.1606470000, 0.2669070000, 0.5169660000, 1.0913440000", \
                        "0.1344410000, 0.1421320000, 0.1611720000, 0.2013830000, 0.2919240000, 0.5222500000, 1.0913600000", \
                        "0.2323800000, 0.2429500000, 0.2660800000, 0.3152200000, 0.4137700000, 0.6118500000, 1.1159200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1180100000, 0.1248790000, 0.1402380000, 0.1741990000, 0.2492380000, 0.4179050000, 0.7999930000", \
                        "0.1230750000, 0.1299550000, 0.1453590000, 0.1794440000, 0.2546050000, 0.4222930000, 0.8043940000", \
                        "0.1351920000, 0.1421170000, 0.1576100000, 0.1918500000, 0.2673070000, 0.4354850000, 0.8176300000", \
                        "0.1638910000, 0.1708080000, 0.1864140000, 0.2208790000, 0.2967690000, 0.4656480000, 0.8480280000", \
                        "0.2330070000, 0.2397240000, 0.2547660000, 0.2890540000, 0.3653960000, 0.5348020000, 0.9175780000", \
                        "0.3641480000, 0.3748130000, 0.3969850000, 0.4417000000, 0.5265440000, 0.6954320000, 1.0782600000", \
                        "0.5652470000, 0.5812350000, 0.6158390000, 0.6858940000, 0.8195200000, 1.0533600000, 1.4516000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0978420000, 0.1064447000, 0.1258538000, 0.1694520000, 0.2678560000, 0.4923310000, 1.0073450000", \
                        "0.0978990000, 0.1065090000, 0.1259120000, 0.1695030000, 0.2679150000, 0.4923840000, 1.0073390000", \
                        "0.0979650000, 0.1065970000, 0.1259990000, 0.1695300000, 0.2679800000, 0.4924140000, 1.0073240000", \
                        "0.0973600000, 0.1063050000, 0.1259380000, 0.1696450000, 0.2680020000, 0.4923930000, 1.0073450000", \
                        "0.1075500000, 0.1156210000, 0.1325980000, 0.1726760000, 0.2678360000, 0.4923800000, 1.0073260000", \
                        "0.1682030000, 0.1770930000, 0.1948930000, 0.2309850000, 0.3060010000, 0.5022600000, 1.0073200000", \
                        "0.2796700000, 0.2929700000, 0.3210700000, 0.3750500000, 0.4722600000, 0.6408900000, 1.0557000000");
                }
            }
            internal_power () {
                related_pin : "PI_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0274754713, 0.0275324437, 0.0276026759, 0.0276538779, 0.0276058746, 0.0275134455, 0.0271260974", \
                        "0.0273266021, 0.0273940569, 0.0274901930, 0.0275758177, 0.0275564881, 0.0274541366, 0.0270848018", \
                        "0.0271490011, 0.0272142737, 0.0273212867, 0.0274475102, 0.0274964663, 0.0273496819, 0.0269985107", \
                        "0.0269876704, 0.0270368591, 0.0271270244, 0.0272651155, 0.0273972783, 0.0274381876, 0.0271428436", \
                        "0.0269060982, 0.0269298230, 0.0269858260, 0.0270747414, 0.0272461669, 0.0273570459, 0.0271513868", \
                        "0.0270147303, 0.0270223168, 0.0270324093, 0.0270634747, 0.0271341795, 0.0272421546, 0.0271432264", \
                        "0.0275653425, 0.0275235086, 0.0274559687, 0.0273680439, 0.0272921368, 0.0272702526, 0.0272000621");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0142318940, -0.0140292466, -0.0137045628, -0.0133472570, -0.0129627531, -0.0129952875, -0.0129242479", \
                        "-0.0145293946, -0.0143466718, -0.0139759739, -0.0135145787, -0.0131215621, -0.0128140428, -0.0126980142", \
                        "-0.0150222542, -0.0148601898, -0.0144814222, -0.0139169069, -0.0133485418, -0.0130588636, -0.0127932462", \
                        "-0.0156189313, -0.0154759384, -0.0151729465, -0.0146130316, -0.0138447123, -0.0131672096, -0.0127046889", \
                        "-0.0161191048, -0.0160349354, -0.0158587900, -0.0154423685, -0.0147223533, -0.0137953512, -0.0130304996", \
                        "-0.0162924184, -0.0162709281, -0.0162013585, -0.0160114716, -0.0155595370, -0.0147460211, -0.0137450316", \
                        "-0.0158703952, -0.0158864591, -0.0159079325, -0.0159084817, -0.0158239071, -0.0154726696, -0.0146966723");
                }
            }
            internal_power () {
                related_pin : "PJ_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0175617980, 0.0175716974, 0.0175794380, 0.0175923193, 0.0175737651, 0.0175044226, 0.0171020237", \
                        "0.0175123545, 0.0175271385, 0.0175501274, 0.0175632931, 0.0175646044, 0.0176001661, 0.0171887211", \
                        "0.0174446344, 0.0174635598, 0.0174934576, 0.0175283628, 0.0175553180, 0.0174762689, 0.0170800742", \
                        "0.0173726245, 0.0173870403, 0.0174155168, 0.0174595823, 0.0174767429, 0.0173865378, 0.0170097027", \
                        "0.0173130186, 0.0173245107, 0.0173296729, 0.0173742222, 0.0174388835, 0.0174159316, 0.0170907720", \
                        "0.0172907081, 0.0172994777, 0.0172993712, 0.0173151876, 0.0173592575, 0.0173737532, 0.0171368530", \
                        "0.0172696282, 0.0172762419, 0.0172818622, 0.0172929587, 0.0173224202, 0.0173533005, 0.0172360925");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0060197630, 0.0060323194, 0.0060853545, 0.0060843827, 0.0062730951, 0.0064320687, 0.0066204175", \
                        "0.0059158664, 0.0059432205, 0.0059691130, 0.0060554148, 0.0061276329, 0.0063041958, 0.0064966888", \
                        "0.0057458423, 0.0057711230, 0.0058205200, 0.0059120537, 0.0060547892, 0.0061994633, 0.0064151383", \
                        "0.0054845809, 0.0055110487, 0.0055753980, 0.0056933191, 0.0058742621, 0.0060967651, 0.0063391995", \
                        "0.0051450883, 0.0051829759, 0.0052506903, 0.0053821704, 0.0056159013, 0.0059145686, 0.0062210258", \
                        "0.0049507248, 0.0049690565, 0.0050162510, 0.0051291898, 0.0053297926, 0.0056580436, 0.0060431036", \
                        "0.0050891030, 0.0050972279, 0.0051085287, 0.0051495855, 0.0052473142, 0.0054649228, 0.0058283086");
                }
            }
        }
    }
}
