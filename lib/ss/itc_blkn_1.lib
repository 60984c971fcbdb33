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
            when : "!GIN&!PIN&!GJN&!PJN";
            value : 0.0206129600;
        }
        leakage_power () {
            when : "!GIN&!PIN&!GJN&PJN";
            value : 0.0416814400;
        }
        leakage_power () {
            when : "!GIN&!PIN&GJN&!PJN";
            value : 0.0226747200;
        }
        leakage_power () {
            when : "!GIN&!PIN&GJN&PJN";
            value : 0.0437430400;
        }
        leakage_power () {
            when : "!GIN&PIN&!GJN&!PJN";
            value : 0.0266232000;
        }
        leakage_power () {
            when : "!GIN&PIN&!GJN&PJN";
            value : 0.0258854400;
        }
        leakage_power () {
            when : "!GIN&PIN&GJN&!PJN";
            value : 0.0266252800;
        }
        leakage_power () {
            when : "!GIN&PIN&GJN&PJN";
            value : 0.0258824000;
        }
        leakage_power () {
            when : "GIN&!PIN&!GJN&!PJN";
            value : 0.0349302400;
        }
        leakage_power () {
            when : "GIN&!PIN&!GJN&PJN";
            value : 0.0560075200;
        }
        leakage_power () {
            when : "GIN&!PIN&GJN&!PJN";
            value : 0.0552596800;
        }
        leakage_power () {
            when : "GIN&!PIN&GJN&PJN";
            value : 0.0763291200;
        }
        leakage_power () {
            when : "GIN&PIN&!GJN&!PJN";
            value : 0.0409308800;
        }
        leakage_power () {
            when : "GIN&PIN&!GJN&PJN";
            value : 0.0401920000;
        }
        leakage_power () {
            when : "GIN&PIN&GJN&!PJN";
            value : 0.0401318400;
        }
        leakage_power () {
            when : "GIN&PIN&GJN&PJN";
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
        pin ("GIN") {
            direction : "input";
            capacitance : 0.0024099625;
            rise_capacitance : 0.0024104250;
            fall_capacitance : 0.0024095000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("PIN") {
            direction : "input";
            capacitance : 0.0111519687;
            rise_capacitance : 0.0111655000;
            fall_capacitance : 0.0111384375;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("GJN") {
            direction : "input";
            capacitance : 0.0043228188;
            rise_capacitance : 0.0043211437;
            fall_capacitance : 0.0043244938;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("PJN") {
            direction : "input";
            capacitance : 0.0031813281;
            rise_capacitance : 0.0031562500;
            fall_capacitance : 0.0032064063;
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
                    values("0.0670751000, 0.0752836000, 0.0936487000, 0.1346180000, 0.2269140000, 0.4375810000, 0.9211220000", \
                        "0.0726552000, 0.0809725000, 0.0995792000, 0.1409250000, 0.2334380000, 0.4429040000, 0.9265370000", \
                        "0.0862236000, 0.0945760000, 0.1133200000, 0.1550260000, 0.2481350000, 0.4588470000, 0.9426470000", \
                        "0.1195020000, 0.1276500000, 0.1461750000, 0.1879280000, 0.2814980000, 0.4931670000, 0.9773980000", \
                        "0.1919040000, 0.2024880000, 0.2239880000, 0.2656530000, 0.3591740000, 0.5714060000, 1.0561600000", \
                        "0.3122680000, 0.3296060000, 0.3648720000, 0.4302490000, 0.5407560000, 0.7525890000, 1.2376300000", \
                        "0.5077040000, 0.5363920000, 0.5948370000, 0.7035970000, 0.8861280000, 1.1691100000, 1.6577300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1631637000, 0.1740944000, 0.1992603000, 0.2569782000, 0.3883470000, 0.6864330000, 1.3674760000", \
                        "0.1632904000, 0.1742111000, 0.1993566000, 0.2570390000, 0.3883600000, 0.6863440000, 1.3674630000", \
                        "0.1632950000, 0.1742360000, 0.1994040000, 0.2570860000, 0.3884120000, 0.6864390000, 1.3674610000", \
                        "0.1664130000, 0.1760990000, 0.1996080000, 0.2569820000, 0.3884400000, 0.6864490000, 1.3674480000", \
                        "0.1967210000, 0.2033320000, 0.2208860000, 0.2668570000, 0.3887890000, 0.6863890000, 1.3674800000", \
                        "0.2966400000, 0.3001470000, 0.3084720000, 0.3380240000, 0.4293420000, 0.6911300000, 1.3674800000", \
                        "0.4998100000, 0.5037200000, 0.5148700000, 0.5449200000, 0.6170600000, 0.8052800000, 1.3850500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1081240000, 0.1152480000, 0.1311710000, 0.1663100000, 0.2436230000, 0.4167290000, 0.8081910000", \
                        "0.1128470000, 0.1199800000, 0.1359530000, 0.1712200000, 0.2486470000, 0.4210740000, 0.8125820000", \
                        "0.1241800000, 0.1313220000, 0.1473290000, 0.1826840000, 0.2604430000, 0.4330540000, 0.8246030000", \
                        "0.1509550000, 0.1580320000, 0.1740370000, 0.2094010000, 0.2873370000, 0.4605080000, 0.8522120000", \
                        "0.2149470000, 0.2219030000, 0.2378470000, 0.2720080000, 0.3497600000, 0.5231960000, 0.9150510000", \
                        "0.3223090000, 0.3334810000, 0.3565350000, 0.4038600000, 0.4946230000, 0.6683610000, 1.0600000000", \
                        "0.4692720000, 0.4855780000, 0.5211820000, 0.5943860000, 0.7335730000, 0.9793530000, 1.3964000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1031740000, 0.1116694000, 0.1309636000, 0.1746430000, 0.2739070000, 0.5016660000, 1.0261540000", \
                        "0.1032274000, 0.1117175000, 0.1310130000, 0.1746660000, 0.2739830000, 0.5017510000, 1.0261580000", \
                        "0.1031440000, 0.1116510000, 0.1309770000, 0.1746810000, 0.2739770000, 0.5016560000, 1.0261380000", \
                        "0.1011180000, 0.1097720000, 0.1294750000, 0.1741560000, 0.2739100000, 0.5017090000, 1.0261680000", \
                        "0.1165010000, 0.1238470000, 0.1404570000, 0.1793080000, 0.2735670000, 0.5014730000, 1.0261440000", \
                        "0.1743520000, 0.1826640000, 0.2022640000, 0.2410260000, 0.3190260000, 0.5154150000, 1.0260100000", \
                        "0.2783200000, 0.2917100000, 0.3202500000, 0.3757700000, 0.4788400000, 0.6645100000, 1.0858400000");
                }
            }
            timing () {
                related_pin : "PIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0705391000, 0.0763613000, 0.0895977000, 0.1197880000, 0.1891070000, 0.3475660000, 0.7106190000", \
                        "0.0736759000, 0.0795816000, 0.0929745000, 0.1233740000, 0.1927430000, 0.3500560000, 0.7131810000", \
                        "0.0845926000, 0.0905539000, 0.1040940000, 0.1347980000, 0.2045560000, 0.3630730000, 0.7263030000", \
                        "0.1147280000, 0.1203760000, 0.1334920000, 0.1639500000, 0.2339150000, 0.3932030000, 0.7566970000", \
                        "0.1745050000, 0.1825770000, 0.1997780000, 0.2338790000, 0.3019680000, 0.4611910000, 0.8249570000", \
                        "0.2642170000, 0.2770320000, 0.3038710000, 0.3568630000, 0.4521370000, 0.6176360000, 0.9808540000", \
                        "0.3960170000, 0.4159580000, 0.4580060000, 0.5410070000, 0.6910240000, 0.9408230000, 1.3419600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0699750000, 0.0781473000, 0.0970079000, 0.1401838000, 0.2375300000, 0.4559460000, 0.9503820000", \
                        "0.0700253000, 0.0782120000, 0.0971187000, 0.1403220000, 0.2376560000, 0.4559150000, 0.9504170000", \
                        "0.0698890000, 0.0781450000, 0.0971280000, 0.1404130000, 0.2377670000, 0.4559010000, 0.9504120000", \
                        "0.0731080000, 0.0803270000, 0.0975760000, 0.1393900000, 0.2372680000, 0.4558210000, 0.9503740000", \
                        "0.1039550000, 0.1111580000, 0.1237260000, 0.1561870000, 0.2408340000, 0.4547780000, 0.9502860000", \
                        "0.1537090000, 0.1635730000, 0.1833010000, 0.2235030000, 0.2995700000, 0.4754500000, 0.9493400000", \
                        "0.2525800000, 0.2666800000, 0.2953700000, 0.3511400000, 0.4516500000, 0.6325000000, 1.0163300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0957935000, 0.1037140000, 0.1206060000, 0.1566750000, 0.2360930000, 0.4173980000, 0.8321410000", \
                        "0.0984129000, 0.1065890000, 0.1242340000, 0.1616380000, 0.2425070000, 0.4244400000, 0.8396640000", \
                        "0.1061690000, 0.1143530000, 0.1323590000, 0.1710180000, 0.2537310000, 0.4364980000, 0.8523710000", \
                        "0.1262670000, 0.1340290000, 0.1515100000, 0.1902240000, 0.2745770000, 0.4599530000, 0.8774060000", \
                        "0.1676500000, 0.1766640000, 0.1961340000, 0.2368390000, 0.3206940000, 0.5076900000, 0.9275130000", \
                        "0.2342680000, 0.2467060000, 0.2731370000, 0.3252970000, 0.4256180000, 0.6198060000, 1.0419000000", \
                        "0.3242140000, 0.3443080000, 0.3860020000, 0.4662570000, 0.6089270000, 0.8558920000, 1.3087500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0616411000, 0.0702920000, 0.0902520000, 0.1362960000, 0.2423580000, 0.4865640000, 1.0481930000", \
                        "0.0616480000, 0.0703120000, 0.0902840000, 0.1363100000, 0.2423670000, 0.4865390000, 1.0481940000", \
                        "0.0615430000, 0.0702360000, 0.0902480000, 0.1363530000, 0.2424480000, 0.4865970000, 1.0481650000", \
                        "0.0613460000, 0.0695940000, 0.0898010000, 0.1361440000, 0.2424520000, 0.4865150000, 1.0481930000", \
                        "0.0778260000, 0.0858200000, 0.1025360000, 0.1434770000, 0.2438790000, 0.4863450000, 1.0481940000", \
                        "0.1159770000, 0.1247620000, 0.1443540000, 0.1858990000, 0.2774960000, 0.4982500000, 1.0479900000", \
                        "0.1972900000, 0.2087600000, 0.2335100000, 0.2839500000, 0.3848500000, 0.5948200000, 1.0881900000");
                }
            }
            timing () {
                related_pin : "GJN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1035330000, 0.1100030000, 0.1244090000, 0.1561770000, 0.2264070000, 0.3851330000, 0.7482670000", \
                        "0.1094170000, 0.1159360000, 0.1304420000, 0.1623730000, 0.2327640000, 0.3902220000, 0.7533660000", \
                        "0.1236310000, 0.1302030000, 0.1448220000, 0.1769700000, 0.2478000000, 0.4065640000, 0.7697670000", \
                        "0.1559180000, 0.1624620000, 0.1770790000, 0.2092970000, 0.2804010000, 0.4399180000, 0.8032820000", \
                        "0.2224520000, 0.2296630000, 0.2450060000, 0.2773270000, 0.3485590000, 0.5083380000, 0.8719590000", \
                        "0.3374510000, 0.3470980000, 0.3679860000, 0.4108100000, 0.4948480000, 0.6589320000, 1.0231400000", \
                        "0.5191850000, 0.5350860000, 0.5684870000, 0.6354780000, 0.7588140000, 0.9765120000, 1.3677900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0806941000, 0.0885510000, 0.1065960000, 0.1478290000, 0.2418870000, 0.4571600000, 0.9506470000", \
                        "0.0808750000, 0.0887260000, 0.1067510000, 0.1479440000, 0.2419010000, 0.4571130000, 0.9506650000", \
                        "0.0809960000, 0.0888460000, 0.1068600000, 0.1480190000, 0.2419750000, 0.4571750000, 0.9506610000", \
                        "0.0807430000, 0.0885670000, 0.1066270000, 0.1478240000, 0.2419390000, 0.4570950000, 0.9506140000", \
                        "0.0893920000, 0.0966280000, 0.1127310000, 0.1518450000, 0.2422980000, 0.4571120000, 0.9506350000", \
                        "0.1291920000, 0.1370500000, 0.1534530000, 0.1907140000, 0.2709300000, 0.4669600000, 0.9507100000", \
                        "0.2193200000, 0.2292200000, 0.2503300000, 0.2949300000, 0.3845600000, 0.5650500000, 0.9902200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1349990000, 0.1420990000, 0.1579880000, 0.1930970000, 0.2704910000, 0.4433030000, 0.8347900000", \
                        "0.1394850000, 0.1466100000, 0.1625660000, 0.1978180000, 0.2752890000, 0.4473200000, 0.8388050000", \
                        "0.1504230000, 0.1575990000, 0.1736740000, 0.2090820000, 0.2868070000, 0.4593400000, 0.8509130000", \
                        "0.1736110000, 0.1808910000, 0.1970100000, 0.2326970000, 0.3109870000, 0.4845460000, 0.8764130000", \
                        "0.2261820000, 0.2339470000, 0.2498140000, 0.2852090000, 0.3636920000, 0.5378780000, 0.9303650000", \
                        "0.3239160000, 0.3336140000, 0.3539580000, 0.3967110000, 0.4836210000, 0.6602570000, 1.0538700000", \
                        "0.4781770000, 0.4918770000, 0.5211300000, 0.5819750000, 0.7000930000, 0.9205730000, 1.3378000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1036410000, 0.1120960000, 0.1313200000, 0.1748870000, 0.2739990000, 0.5017620000, 1.0261080000", \
                        "0.1036480000, 0.1121120000, 0.1313270000, 0.1749000000, 0.2740560000, 0.5016920000, 1.0261560000", \
                        "0.1035800000, 0.1120660000, 0.1313090000, 0.1748950000, 0.2740740000, 0.5016980000, 1.0261710000", \
                        "0.1027310000, 0.1112380000, 0.1307410000, 0.1745400000, 0.2739410000, 0.5017300000, 1.0261470000", \
                        "0.1094410000, 0.1176400000, 0.1352950000, 0.1769980000, 0.2735850000, 0.5013630000, 1.0260990000", \
                        "0.1460410000, 0.1537830000, 0.1725390000, 0.2119630000, 0.2988760000, 0.5100780000, 1.0258500000", \
                        "0.2255300000, 0.2360100000, 0.2587900000, 0.3065500000, 0.4029300000, 0.6016900000, 1.0649200000");
                }
            }
            internal_power () {
                related_pin : "GIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0121628093, 0.0122131753, 0.0122990814, 0.0124304954, 0.0125760324, 0.0125329323, 0.0120743167", \
                        "0.0120713931, 0.0121327268, 0.0122523349, 0.0124088426, 0.0125416484, 0.0125864310, 0.0121409078", \
                        "0.0119540731, 0.0120214566, 0.0121465279, 0.0123383420, 0.0125225446, 0.0124533520, 0.0120209662", \
                        "0.0119022342, 0.0119537406, 0.0120507121, 0.0122527463, 0.0124667783, 0.0124908591, 0.0120951686", \
                        "0.0120581842, 0.0120823169, 0.0121338159, 0.0122662148, 0.0124332063, 0.0125064143, 0.0121378767", \
                        "0.0125949578, 0.0125945039, 0.0125633081, 0.0125970610, 0.0125464469, 0.0125541152, 0.0122028620", \
                        "0.0133298519, 0.0133056160, 0.0132503358, 0.0131672842, 0.0130392238, 0.0128338471, 0.0124385934");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0088290933, 0.0088803364, 0.0089663845, 0.0091012216, 0.0093569653, 0.0096024771, 0.0098275224", \
                        "0.0087835948, 0.0088371547, 0.0089334942, 0.0091030595, 0.0093040311, 0.0095811814, 0.0098100662", \
                        "0.0087227666, 0.0087755304, 0.0088805773, 0.0090536623, 0.0092930151, 0.0095298750, 0.0097779384", \
                        "0.0086375249, 0.0086875802, 0.0087902337, 0.0089699141, 0.0092258117, 0.0094989970, 0.0097634014", \
                        "0.0085350167, 0.0085816616, 0.0086738135, 0.0088511907, 0.0091132741, 0.0094225236, 0.0097183917", \
                        "0.0085863142, 0.0086051769, 0.0086611819, 0.0087794857, 0.0089945955, 0.0093076225, 0.0096385498", \
                        "0.0089295535, 0.0089322642, 0.0089424702, 0.0089725092, 0.0090602438, 0.0092541226, 0.0095525585");
                }
            }
            internal_power () {
                related_pin : "PIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0264318826, 0.0264878857, 0.0265925701, 0.0267544965, 0.0269606022, 0.0272165714, 0.0274957991", \
                        "0.0262630527, 0.0263322529, 0.0264617512, 0.0266560247, 0.0268918887, 0.0271643724, 0.0274584131", \
                        "0.0260026923, 0.0260844760, 0.0262402949, 0.0264863322, 0.0267737601, 0.0270018202, 0.0273084815", \
                        "0.0257317764, 0.0258134374, 0.0259772198, 0.0262547892, 0.0266180767, 0.0270057308, 0.0273613403", \
                        "0.0255804368, 0.0256492414, 0.0257723876, 0.0260152050, 0.0264168620, 0.0268890952, 0.0273112917", \
                        "0.0256509151, 0.0256989585, 0.0258087432, 0.0259989465, 0.0263077740, 0.0267438991, 0.0272108149", \
                        "0.0262821236, 0.0263049424, 0.0263538105, 0.0264454394, 0.0266068304, 0.0268610986, 0.0272034386");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0055006360, -0.0053459461, -0.0051327814, -0.0049344533, -0.0047550721, -0.0047391265, -0.0047154708", \
                        "-0.0059078788, -0.0057131503, -0.0053976090, -0.0050409481, -0.0047532406, -0.0044835083, -0.0043844975", \
                        "-0.0065695506, -0.0063665244, -0.0060060817, -0.0054684002, -0.0049412779, -0.0046209486, -0.0044141366", \
                        "-0.0072931973, -0.0071393050, -0.0068273000, -0.0062737525, -0.0055272211, -0.0048824434, -0.0044689063", \
                        "-0.0078846224, -0.0077924233, -0.0075961733, -0.0071809498, -0.0064660698, -0.0055787244, -0.0048485767", \
                        "-0.0081829806, -0.0081401961, -0.0080352201, -0.0078161389, -0.0073609909, -0.0065610950, -0.0055963311", \
                        "-0.0079521818, -0.0079487836, -0.0079336201, -0.0078785394, -0.0077119038, -0.0073049093, -0.0065277335");
                }
            }
            internal_power () {
                related_pin : "GJN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0211221206, 0.0211598341, 0.0212252367, 0.0213282608, 0.0214156646, 0.0215576805, 0.0216348783", \
                        "0.0210125281, 0.0210573990, 0.0211390803, 0.0212467734, 0.0213436720, 0.0215039912, 0.0215880719", \
                        "0.0208737315, 0.0209250022, 0.0210187422, 0.0211529673, 0.0212881888, 0.0213788154, 0.0214711512", \
                        "0.0207630113, 0.0208114754, 0.0209018328, 0.0210435635, 0.0212104105, 0.0213557176, 0.0214699929", \
                        "0.0207401705, 0.0207743031, 0.0208295297, 0.0209464423, 0.0211109442, 0.0212998458, 0.0214478817", \
                        "0.0207993953, 0.0208201901, 0.0208523042, 0.0209220424, 0.0210360006, 0.0212161323, 0.0213924644", \
                        "0.0208829580, 0.0208918783, 0.0209090802, 0.0209548494, 0.0210356116, 0.0211627351, 0.0213235554");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0059272529, 0.0059743468, 0.0060708996, 0.0061803863, 0.0065015237, 0.0067256346, 0.0069529436", \
                        "0.0057687044, 0.0058180951, 0.0059199672, 0.0061023844, 0.0063073351, 0.0065432373, 0.0067728223", \
                        "0.0055372501, 0.0055978405, 0.0057166290, 0.0059166475, 0.0061852821, 0.0064170729, 0.0066620985", \
                        "0.0052362537, 0.0053053285, 0.0054330461, 0.0056536511, 0.0059625561, 0.0062711044, 0.0065627454", \
                        "0.0049053555, 0.0049732593, 0.0051086872, 0.0053233266, 0.0056510185, 0.0060598639, 0.0064244370", \
                        "0.0047571190, 0.0047980064, 0.0048810076, 0.0050482210, 0.0053325860, 0.0057462372, 0.0061995810", \
                        "0.0049107901, 0.0049274160, 0.0049686545, 0.0050513358, 0.0052193213, 0.0055183408, 0.0059448223");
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
                    values("0.0595225000, 0.0668240000, 0.0833062000, 0.1204110000, 0.2035460000, 0.3911600000, 0.8207760000", \
                        "0.0624448000, 0.0697663000, 0.0863909000, 0.1237420000, 0.2069250000, 0.3936370000, 0.8233590000", \
                        "0.0731550000, 0.0802408000, 0.0967017000, 0.1342350000, 0.2178210000, 0.4055180000, 0.8353440000", \
                        "0.1033890000, 0.1099930000, 0.1249540000, 0.1613550000, 0.2451550000, 0.4336170000, 0.8637560000", \
                        "0.1530160000, 0.1639050000, 0.1860490000, 0.2279440000, 0.3095720000, 0.4983340000, 0.9288070000", \
                        "0.2242710000, 0.2414830000, 0.2764880000, 0.3417080000, 0.4543400000, 0.6483700000, 1.0786100000", \
                        "0.3177180000, 0.3449250000, 0.4005000000, 0.5045250000, 0.6823050000, 0.9671010000, 1.4263700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0740711000, 0.0839012000, 0.1061446000, 0.1559030000, 0.2666200000, 0.5170810000, 1.0913680000", \
                        "0.0736092000, 0.0835493000, 0.1059635000, 0.1558800000, 0.2666720000, 0.5170410000, 1.0913380000", \
                        "0.0721140000, 0.0821870000, 0.1049390000, 0.1554680000, 0.2666820000, 0.5170380000, 1.0913600000", \
                        "0.0776080000, 0.0858030000, 0.1054810000, 0.1531060000, 0.2660140000, 0.5170890000, 1.0913420000", \
                        "0.1059010000, 0.1161560000, 0.1330570000, 0.1700830000, 0.2676360000, 0.5167410000, 1.0913290000", \
                        "0.1570700000, 0.1673900000, 0.1897270000, 0.2358520000, 0.3244020000, 0.5322630000, 1.0913600000", \
                        "0.2613800000, 0.2768100000, 0.3079200000, 0.3680700000, 0.4786000000, 0.6829800000, 1.1420300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0755926000, 0.0833032000, 0.0998234000, 0.1344640000, 0.2089270000, 0.3744720000, 0.7525800000", \
                        "0.0781959000, 0.0859167000, 0.1026760000, 0.1380580000, 0.2132200000, 0.3785230000, 0.7570250000", \
                        "0.0873310000, 0.0949485000, 0.1117490000, 0.1478070000, 0.2244080000, 0.3917770000, 0.7709690000", \
                        "0.1140960000, 0.1212420000, 0.1374090000, 0.1732620000, 0.2509300000, 0.4203830000, 0.8009630000", \
                        "0.1688720000, 0.1789940000, 0.1996960000, 0.2386960000, 0.3153770000, 0.4861450000, 0.8686970000", \
                        "0.2518810000, 0.2676090000, 0.2997900000, 0.3605860000, 0.4655990000, 0.6422660000, 1.0257200000", \
                        "0.3750590000, 0.3999090000, 0.4509100000, 0.5470040000, 0.7128240000, 0.9786830000, 1.3948000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0503200000, 0.0587095000, 0.0777245000, 0.1205820000, 0.2174620000, 0.4383550000, 0.9455790000", \
                        "0.0503859000, 0.0587796000, 0.0778050000, 0.1206320000, 0.2174700000, 0.4384970000, 0.9455300000", \
                        "0.0503850000, 0.0587950000, 0.0778570000, 0.1207240000, 0.2175680000, 0.4384650000, 0.9455520000", \
                        "0.0525650000, 0.0598350000, 0.0776960000, 0.1205700000, 0.2175020000, 0.4384730000, 0.9455900000", \
                        "0.0836130000, 0.0900250000, 0.1022780000, 0.1340990000, 0.2198820000, 0.4383060000, 0.9455910000", \
                        "0.1435570000, 0.1533280000, 0.1729070000, 0.2099280000, 0.2777230000, 0.4555200000, 0.9455000000", \
                        "0.2473900000, 0.2626600000, 0.2939700000, 0.3518500000, 0.4515200000, 0.6172600000, 1.0044100000");
                }
            }
            timing () {
                related_pin : "PJN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0986009000, 0.1059830000, 0.1224680000, 0.1591860000, 0.2414850000, 0.4287190000, 0.8582440000", \
                        "0.1045990000, 0.1120100000, 0.1285750000, 0.1654270000, 0.2478130000, 0.4337860000, 0.8633300000", \
                        "0.1189230000, 0.1263440000, 0.1429700000, 0.1799630000, 0.2626700000, 0.4497420000, 0.8793350000", \
                        "0.1521870000, 0.1595440000, 0.1761520000, 0.2132130000, 0.2961630000, 0.4839350000, 0.9136320000", \
                        "0.2213870000, 0.2296000000, 0.2474500000, 0.2848400000, 0.3678140000, 0.5558590000, 0.9857480000", \
                        "0.3394120000, 0.3514940000, 0.3771530000, 0.4279800000, 0.5247840000, 0.7148820000, 1.1452600000", \
                        "0.5227190000, 0.5432990000, 0.5860160000, 0.6683150000, 0.8143160000, 1.0629500000, 1.5098800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0800240000, 0.0889140000, 0.1095930000, 0.1573540000, 0.2667020000, 0.5170030000, 1.0913380000", \
                        "0.0800380000, 0.0889270000, 0.1095990000, 0.1573640000, 0.2667390000, 0.5169460000, 1.0913300000", \
                        "0.0800250000, 0.0889300000, 0.1096040000, 0.1573750000, 0.2667600000, 0.5170010000, 1.0913200000", \
                        "0.0801060000, 0.0889870000, 0.1095900000, 0.1574010000, 0.2668290000, 0.5169530000, 1.0913780000", \
                        "0.0896650000, 0.0974560000, 0.1161280000, 0.1606630000, 0.2669080000, 0.5169660000, 1.0913440000", \
                        "0.1343910000, 0.1421890000, 0.1608120000, 0.2013320000, 0.2919240000, 0.5222500000, 1.0913600000", \
                        "0.2323800000, 0.2429500000, 0.2660800000, 0.3152200000, 0.4137700000, 0.6118500000, 1.1159200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1180100000, 0.1248790000, 0.1402380000, 0.1741990000, 0.2492380000, 0.4179050000, 0.7999930000", \
                        "0.1230750000, 0.1299550000, 0.1453590000, 0.1794440000, 0.2546050000, 0.4222930000, 0.8043940000", \
                        "0.1351920000, 0.1421170000, 0.1576100000, 0.1918500000, 0.2673070000, 0.4354850000, 0.8176300000", \
                        "0.1638910000, 0.1708080000, 0.1864140000, 0.2208790000, 0.2967690000, 0.4656480000, 0.8480280000", \
                        "0.2330100000, 0.2397280000, 0.2547650000, 0.2891040000, 0.3653960000, 0.5348020000, 0.9175780000", \
                        "0.3641860000, 0.3746810000, 0.3966620000, 0.4416870000, 0.5265440000, 0.6954320000, 1.0782600000", \
                        "0.5652470000, 0.5812350000, 0.6158390000, 0.6858940000, 0.8195200000, 1.0533600000, 1.4516000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0978420000, 0.1064447000, 0.1258538000, 0.1694520000, 0.2678560000, 0.4923310000, 1.0073450000", \
                        "0.0978990000, 0.1065090000, 0.1259120000, 0.1695030000, 0.2679150000, 0.4923840000, 1.0073390000", \
                        "0.0979650000, 0.1065970000, 0.1259990000, 0.1695300000, 0.2679800000, 0.4924140000, 1.0073240000", \
                        "0.0973600000, 0.1063050000, 0.1259380000, 0.1696450000, 0.2680020000, 0.4923930000, 1.0073450000", \
                        "0.1076190000, 0.1155750000, 0.1325660000, 0.1728870000, 0.2678850000, 0.4923800000, 1.0073260000", \
                        "0.1687080000, 0.1767450000, 0.1949430000, 0.2306060000, 0.3060010000, 0.5022600000, 1.0073200000", \
                        "0.2796700000, 0.2929700000, 0.3210700000, 0.3750500000, 0.4722600000, 0.6408900000, 1.0557000000");
                }
            }
            internal_power () {
                related_pin : "PIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0273558592, 0.0274206756, 0.0275039803, 0.0275671471, 0.0275374781, 0.0275086684, 0.0273977405", \
                        "0.0272171911, 0.0272912238, 0.0273986522, 0.0274972284, 0.0274908785, 0.0274451494, 0.0273522914", \
                        "0.0270553038, 0.0271259557, 0.0272418426, 0.0273771836, 0.0274359829, 0.0273426851, 0.0272622151", \
                        "0.0269197026, 0.0269724373, 0.0270677627, 0.0272105819, 0.0273466654, 0.0274311687, 0.0273919834", \
                        "0.0268760512, 0.0269009150, 0.0269558440, 0.0270441021, 0.0272037248, 0.0273515601, 0.0273729847", \
                        "0.0270090350, 0.0270157829, 0.0270128508, 0.0270546264, 0.0271205644, 0.0272386222, 0.0273123348", \
                        "0.0275607556, 0.0275199689, 0.0274543138, 0.0273662365, 0.0272903749, 0.0272698610, 0.0272897941");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0142280933, -0.0140309782, -0.0137095211, -0.0133530561, -0.0129592840, -0.0129832396, -0.0129380286", \
                        "-0.0145336492, -0.0143321579, -0.0139719316, -0.0135386289, -0.0131215941, -0.0128274705, -0.0126853989", \
                        "-0.0150452695, -0.0148284434, -0.0144801515, -0.0139118122, -0.0133488689, -0.0130585525, -0.0127924205", \
                        "-0.0156291724, -0.0154667424, -0.0151650277, -0.0146133747, -0.0138450353, -0.0131670879, -0.0127041441", \
                        "-0.0161226961, -0.0160384301, -0.0158593825, -0.0154481414, -0.0147122495, -0.0137950815, -0.0130299550", \
                        "-0.0162901484, -0.0162588558, -0.0161854528, -0.0160157536, -0.0155912489, -0.0147673049, -0.0137532415", \
                        "-0.0158638872, -0.0158803697, -0.0159013082, -0.0159155949, -0.0158309047, -0.0154735853, -0.0146831294");
                }
            }
            internal_power () {
                related_pin : "PJN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0173614062, 0.0173879778, 0.0174229090, 0.0174665455, 0.0174835400, 0.0175055351, 0.0173905920", \
                        "0.0173211765, 0.0173513334, 0.0174002321, 0.0174438461, 0.0174768739, 0.0175844926, 0.0174843801", \
                        "0.0172728849, 0.0173046428, 0.0173567861, 0.0174209573, 0.0174715901, 0.0174750428, 0.0173733370", \
                        "0.0172361333, 0.0172640366, 0.0173094772, 0.0173679206, 0.0174030783, 0.0173787376, 0.0172894524", \
                        "0.0172429063, 0.0172587079, 0.0172701222, 0.0173152183, 0.0173727818, 0.0174095843, 0.0173412679", \
                        "0.0172735302, 0.0172903303, 0.0172811602, 0.0173084753, 0.0173310749, 0.0173726550, 0.0173332489", \
                        "0.0172634463, 0.0172724421, 0.0172734301, 0.0172968311, 0.0173231447, 0.0173514780, 0.0173458970");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0057596344, 0.0057999433, 0.0058815826, 0.0059518838, 0.0062098395, 0.0064273450, 0.0066523570", \
                        "0.0056547585, 0.0056908985, 0.0057714824, 0.0059194236, 0.0060642325, 0.0063031497, 0.0065299235", \
                        "0.0054900637, 0.0055356164, 0.0056272733, 0.0057897586, 0.0059912934, 0.0061968891, 0.0064488912", \
                        "0.0052362266, 0.0052836685, 0.0053842538, 0.0055609596, 0.0058120178, 0.0060935071, 0.0063723414", \
                        "0.0049133411, 0.0049667624, 0.0050687321, 0.0052574305, 0.0055555234, 0.0059115709, 0.0062543796", \
                        "0.0047711506, 0.0047961374, 0.0048609754, 0.0050091875, 0.0052766723, 0.0056537599, 0.0060760617", \
                        "0.0049682934, 0.0049796738, 0.0050057931, 0.0050605914, 0.0051973654, 0.0054626335, 0.0058594805");
                }
            }
        }
    }
}
