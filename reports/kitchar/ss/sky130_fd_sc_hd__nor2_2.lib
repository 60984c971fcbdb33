/* sky130_fd_sc_hd__nor2_2__ss_100C_1v60, written by python -m itty_carry.kitchar from build/kitchar/ss/sky130_fd_sc_hd__nor2_2.json */
library ("sky130_fd_sc_hd__nor2_2__ss_100C_1v60") {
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
    cell ("sky130_fd_sc_hd__nor2_2") {
        area : 6.2560000000;
        cell_leakage_power : 0.0172166000;
        leakage_power () {
            when : "!A&!B";
            value : 0.0310952000;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0082646080;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0215091200;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0079974720;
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
            capacitance : 0.0045947344;
            rise_capacitance : 0.0045648875;
            fall_capacitance : 0.0046245812;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0047240312;
            rise_capacitance : 0.0047179187;
            fall_capacitance : 0.0047301437;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
            max_capacitance : 0.1281840000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0895391000, 0.0984688000, 0.1204500000, 0.1742830000, 0.3084850000, 0.6461990000, 1.4962500000", \
                        "0.0939320000, 0.1028910000, 0.1250740000, 0.1796490000, 0.3142060000, 0.6513060000, 1.5016700000", \
                        "0.1073210000, 0.1161470000, 0.1381650000, 0.1929070000, 0.3285460000, 0.6670290000, 1.5178100000", \
                        "0.1396050000, 0.1482840000, 0.1699880000, 0.2243340000, 0.3601080000, 0.6996220000, 1.5511500000", \
                        "0.2026090000, 0.2128260000, 0.2370590000, 0.2916830000, 0.4268610000, 0.7662850000, 1.6185400000", \
                        "0.3075910000, 0.3223730000, 0.3557890000, 0.4275450000, 0.5753140000, 0.9145960000, 1.7670100000", \
                        "0.4717770000, 0.4969660000, 0.5524640000, 0.6631670000, 0.8685390000, 1.2544300000, 2.1081900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0599666000, 0.0713126000, 0.0998670000, 0.1716700000, 0.3522030000, 0.8066150000, 1.9514090000", \
                        "0.0600230000, 0.0713490000, 0.0998840000, 0.1717010000, 0.3522620000, 0.8066010000, 1.9513920000", \
                        "0.0600910000, 0.0714020000, 0.0999320000, 0.1717330000, 0.3521770000, 0.8066030000, 1.9513960000", \
                        "0.0605050000, 0.0717290000, 0.1000540000, 0.1718310000, 0.3523690000, 0.8065980000, 1.9514200000", \
                        "0.0734430000, 0.0831840000, 0.1085990000, 0.1754260000, 0.3523170000, 0.8066060000, 1.9514250000", \
                        "0.1088850000, 0.1207530000, 0.1484810000, 0.2132070000, 0.3701900000, 0.8066600000, 1.9514000000", \
                        "0.1902000000, 0.2056000000, 0.2402800000, 0.3151000000, 0.4758600000, 0.8591500000, 1.9520600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0236905000, 0.0260165000, 0.0315532000, 0.0444716000, 0.0754680000, 0.1515590000, 0.3411310000", \
                        "0.0291422000, 0.0314321000, 0.0369414000, 0.0499159000, 0.0806257000, 0.1562070000, 0.3457780000", \
                        "0.0423932000, 0.0446500000, 0.0498623000, 0.0626795000, 0.0934873000, 0.1692240000, 0.3588260000", \
                        "0.0648602000, 0.0683853000, 0.0761451000, 0.0920261000, 0.1233920000, 0.1993830000, 0.3889800000", \
                        "0.0968521000, 0.1022420000, 0.1146890000, 0.1400190000, 0.1868470000, 0.2685290000, 0.4579690000", \
                        "0.1382210000, 0.1471920000, 0.1675340000, 0.2085330000, 0.2839140000, 0.4101780000, 0.6174160000", \
                        "0.1786130000, 0.1935030000, 0.2261910000, 0.2941130000, 0.4176070000, 0.6225140000, 0.9445610000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0182615000, 0.0208704000, 0.0273381000, 0.0433566000, 0.0832422000, 0.1830772000, 0.4346200000", \
                        "0.0177993000, 0.0205094000, 0.0270945000, 0.0432509000, 0.0832639000, 0.1829460000, 0.4346330000", \
                        "0.0199232000, 0.0221746000, 0.0278928000, 0.0429820000, 0.0831570000, 0.1830590000, 0.4345540000", \
                        "0.0319570000, 0.0345110000, 0.0400740000, 0.0521530000, 0.0860240000, 0.1829430000, 0.4346350000", \
                        "0.0542640000, 0.0570980000, 0.0664910000, 0.0836470000, 0.1142100000, 0.1927600000, 0.4345990000", \
                        "0.0926790000, 0.0994150000, 0.1123600000, 0.1392140000, 0.1856910000, 0.2659170000, 0.4592560000", \
                        "0.1653100000, 0.1758800000, 0.1985900000, 0.2413300000, 0.3142300000, 0.4336700000, 0.6311800000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0635704000, 0.0727966000, 0.0952790000, 0.1496620000, 0.2843880000, 0.6223170000, 1.4724600000", \
                        "0.0659671000, 0.0751973000, 0.0979125000, 0.1532050000, 0.2884250000, 0.6258910000, 1.4764300000", \
                        "0.0767103000, 0.0856839000, 0.1080850000, 0.1634760000, 0.2998270000, 0.6388160000, 1.4899100000", \
                        "0.1069810000, 0.1154290000, 0.1370730000, 0.1917370000, 0.3280530000, 0.6683010000, 1.5203900000", \
                        "0.1650670000, 0.1779810000, 0.2060730000, 0.2622960000, 0.3975380000, 0.7374430000, 1.5903700000", \
                        "0.2567420000, 0.2775140000, 0.3221870000, 0.4091900000, 0.5631930000, 0.9010620000, 1.7533100000", \
                        "0.4043130000, 0.4368180000, 0.5074720000, 0.6456910000, 0.8878110000, 1.2853000000, 2.1339700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0596908000, 0.0711293000, 0.0998140000, 0.1716920000, 0.3522180000, 0.8065950000, 1.9513910000", \
                        "0.0595668000, 0.0710568000, 0.0997775000, 0.1716880000, 0.3522680000, 0.8065550000, 1.9514180000", \
                        "0.0591600000, 0.0707720000, 0.0996840000, 0.1717180000, 0.3521970000, 0.8065870000, 1.9514280000", \
                        "0.0634630000, 0.0733960000, 0.0996740000, 0.1716590000, 0.3523590000, 0.8065940000, 1.9513930000", \
                        "0.0933270000, 0.1028930000, 0.1236540000, 0.1809670000, 0.3522300000, 0.8066170000, 1.9514150000", \
                        "0.1461410000, 0.1597870000, 0.1891360000, 0.2493650000, 0.3840540000, 0.8065800000, 1.9514100000", \
                        "0.2358500000, 0.2574300000, 0.3032800000, 0.3911400000, 0.5489900000, 0.8856400000, 1.9513500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0193122000, 0.0213419000, 0.0262431000, 0.0381260000, 0.0679383000, 0.1429110000, 0.3317210000", \
                        "0.0245387000, 0.0266318000, 0.0316847000, 0.0438011000, 0.0734484000, 0.1480440000, 0.3368970000", \
                        "0.0355465000, 0.0383169000, 0.0442468000, 0.0565812000, 0.0865371000, 0.1613460000, 0.3502040000", \
                        "0.0510592000, 0.0555983000, 0.0652940000, 0.0836837000, 0.1163250000, 0.1915120000, 0.3805130000", \
                        "0.0709293000, 0.0783204000, 0.0941825000, 0.1244540000, 0.1761640000, 0.2605860000, 0.4494800000", \
                        "0.0908172000, 0.1032200000, 0.1298840000, 0.1798260000, 0.2644290000, 0.3980740000, 0.6088090000", \
                        "0.0931933000, 0.1142580000, 0.1587690000, 0.2425480000, 0.3827650000, 0.6009390000, 0.9317610000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0117428000, 0.0142273000, 0.0205206000, 0.0363139000, 0.0761969000, 0.1760247000, 0.4276230000", \
                        "0.0117891000, 0.0142870000, 0.0205580000, 0.0362890000, 0.0763485000, 0.1762300000, 0.4275770000", \
                        "0.0167095000, 0.0183342000, 0.0230639000, 0.0371900000, 0.0763590000, 0.1760490000, 0.4277120000", \
                        "0.0285300000, 0.0311810000, 0.0371760000, 0.0487060000, 0.0809620000, 0.1762120000, 0.4275540000", \
                        "0.0511260000, 0.0554280000, 0.0636590000, 0.0816040000, 0.1127960000, 0.1880290000, 0.4276690000", \
                        "0.0922540000, 0.0992010000, 0.1126050000, 0.1384710000, 0.1844560000, 0.2642120000, 0.4539570000", \
                        "0.1689300000, 0.1798400000, 0.2027000000, 0.2444700000, 0.3152500000, 0.4325800000, 0.6292300000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0163934786, 0.0164557319, 0.0165955478, 0.0146020223, 0.0163552799, 0.0152372590, 0.0121824253", \
                        "0.0161137437, 0.0161699132, 0.0163997100, 0.0165692806, 0.0162310731, 0.0152449348, 0.0122355192", \
                        "0.0159067825, 0.0158495048, 0.0158986375, 0.0159876030, 0.0160235194, 0.0150760269, 0.0120979727", \
                        "0.0157858584, 0.0156477314, 0.0158961529, 0.0157704123, 0.0157456505, 0.0149042655, 0.0120470867", \
                        "0.0156728473, 0.0155852250, 0.0156656395, 0.0157328143, 0.0156531317, 0.0149113315, 0.0122047300", \
                        "0.0156182322, 0.0156070396, 0.0156493698, 0.0156042743, 0.0157044766, 0.0151599012, 0.0126971100", \
                        "0.0156671264, 0.0156552369, 0.0156692906, 0.0156296075, 0.0157168724, 0.0154502154, 0.0135353237");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0015957294, 0.0014020656, 0.0016387926, 0.0025257428, 0.0019105238, 0.0020546901, 0.0022125271", \
                        "0.0013421344, 0.0015378479, 0.0011081524, 0.0014123951, 0.0016843739, 0.0018332399, 0.0020082718", \
                        "0.0010120452, 0.0011909353, 0.0014087007, 0.0011989399, 0.0014789334, 0.0016736891, 0.0018820767", \
                        "0.0006334615, 0.0008278914, 0.0008185170, 0.0011333456, 0.0013082895, 0.0015825089, 0.0017977170", \
                        "0.0003522881, 0.0004615152, 0.0005919146, 0.0007889837, 0.0010959716, 0.0014301046, 0.0017143139", \
                        "0.0004423478, 0.0004421188, 0.0004776434, 0.0006614659, 0.0008558886, 0.0012075911, 0.0015024653", \
                        "0.0011810386, 0.0011630320, 0.0011298228, 0.0011220962, 0.0011037826, 0.0012948817, 0.0015439161");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0127761227, 0.0128769443, 0.0130777945, 0.0123459412, 0.0128822563, 0.0118995579, 0.0088713157", \
                        "0.0123994742, 0.0124932208, 0.0127708998, 0.0131974733, 0.0127932745, 0.0118653814, 0.0088883491", \
                        "0.0121306426, 0.0120793121, 0.0121690112, 0.0126967433, 0.0125100519, 0.0116379376, 0.0087356535", \
                        "0.0119708293, 0.0118840766, 0.0121226366, 0.0120904074, 0.0122278562, 0.0115509646, 0.0088013636", \
                        "0.0119226200, 0.0118745267, 0.0119250434, 0.0120055454, 0.0120121916, 0.0114204670, 0.0088485356", \
                        "0.0121652159, 0.0121499617, 0.0121206058, 0.0120838667, 0.0120837590, 0.0115560516, 0.0091742187", \
                        "0.0130609057, 0.0130097199, 0.0129003533, 0.0127345305, 0.0125600254, 0.0120460729, 0.0099473735");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("-0.0016425618, -0.0006354867, -0.0000953407, -0.0004537321, -0.0010623257, -0.0010621755, -0.0010636815", \
                        "-0.0017180022, -0.0015915961, -0.0015262720, -0.0015368509, -0.0010440156, -0.0009729059, -0.0009394575", \
                        "-0.0021096275, -0.0018771764, -0.0016370251, -0.0019193089, -0.0011062477, -0.0009665078, -0.0008957532", \
                        "-0.0026027280, -0.0023150089, -0.0022403582, -0.0016119327, -0.0013088403, -0.0010155815, -0.0008647600", \
                        "-0.0027199351, -0.0026054929, -0.0025393867, -0.0022204909, -0.0016982357, -0.0012257777, -0.0009491346", \
                        "-0.0025913085, -0.0025779732, -0.0025501258, -0.0024121451, -0.0021259045, -0.0016451710, -0.0012245924", \
                        "-0.0016394753, -0.0016895895, -0.0018008037, -0.0019235627, -0.0020099821, -0.0017939388, -0.0014079741");
                }
            }
        }
    }
}
