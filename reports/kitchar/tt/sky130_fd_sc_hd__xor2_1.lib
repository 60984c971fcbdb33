/* sky130_fd_sc_hd__xor2_1__tt_025C_1v80, written by python -m itty_carry.kitchar from build/kitchar/tt/sky130_fd_sc_hd__xor2_1.json */
library ("sky130_fd_sc_hd__xor2_1__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__xor2_1") {
        area : 8.7584000000;
        cell_leakage_power : 0.0154935900;
        leakage_power () {
            when : "!A&!B";
            value : 0.0128361240;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0178491600;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0149359500;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0163531260;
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
            capacitance : 0.0044291083;
            rise_capacitance : 0.0044353722;
            fall_capacitance : 0.0044228444;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0043572694;
            rise_capacitance : 0.0043328611;
            fall_capacitance : 0.0043816778;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "((A&!B)|(!A&B))";
            max_capacitance : 0.0741677000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1011850000, 0.1113280000, 0.1344000000, 0.1868970000, 0.3064130000, 0.5826300000, 1.2169900000", \
                        "0.1062940000, 0.1165100000, 0.1397450000, 0.1925190000, 0.3127670000, 0.5878350000, 1.2222800000", \
                        "0.1192450000, 0.1294860000, 0.1527940000, 0.2057830000, 0.3264320000, 0.6023890000, 1.2369500000", \
                        "0.1480580000, 0.1582660000, 0.1815300000, 0.2345320000, 0.3554590000, 0.6321620000, 1.2670200000", \
                        "0.2072590000, 0.2187000000, 0.2435910000, 0.2967420000, 0.4176600000, 0.6945180000, 1.3297300000", \
                        "0.3115610000, 0.3273660000, 0.3603130000, 0.4271770000, 0.5583180000, 0.8358340000, 1.4715300000", \
                        "0.4816750000, 0.5064900000, 0.5578620000, 0.6566810000, 0.8351290000, 1.1563900000, 1.7972500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0784762000, 0.0922149000, 0.1236780000, 0.1957000000, 0.3607360000, 0.7397390000, 1.6108100000", \
                        "0.0784860000, 0.0922230000, 0.1236870000, 0.1957140000, 0.3607750000, 0.7397560000, 1.6108050000", \
                        "0.0785220000, 0.0922510000, 0.1237130000, 0.1957260000, 0.3607900000, 0.7397490000, 1.6108090000", \
                        "0.0789210000, 0.0925560000, 0.1238590000, 0.1957770000, 0.3608690000, 0.7397980000, 1.6108290000", \
                        "0.0915480000, 0.1036310000, 0.1319430000, 0.1994310000, 0.3610670000, 0.7397800000, 1.6108120000", \
                        "0.1308420000, 0.1441080000, 0.1732840000, 0.2363320000, 0.3806190000, 0.7417400000, 1.6108000000", \
                        "0.2142900000, 0.2315300000, 0.2675300000, 0.3402800000, 0.4862600000, 0.8046500000, 1.6196600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1343240000, 0.1389600000, 0.1481780000, 0.1655120000, 0.1973220000, 0.2610750000, 0.4356550000", \
                        "0.1388070000, 0.1434460000, 0.1526920000, 0.1700880000, 0.2023810000, 0.2646590000, 0.4394980000", \
                        "0.1508860000, 0.1555200000, 0.1647670000, 0.1821820000, 0.2145640000, 0.2775360000, 0.4497090000", \
                        "0.1780770000, 0.1826890000, 0.1919470000, 0.2093890000, 0.2419630000, 0.3056760000, 0.4705580000", \
                        "0.2368400000, 0.2415660000, 0.2509880000, 0.2688590000, 0.3018100000, 0.3656470000, 0.5190110000", \
                        "0.3414480000, 0.3471570000, 0.3579680000, 0.3782110000, 0.4140920000, 0.4807500000, 0.6294700000", \
                        "0.5186100000, 0.5253380000, 0.5389830000, 0.5633680000, 0.6052930000, 0.6779200000, 0.8544840000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0300699000, 0.0347371000, 0.0454240000, 0.0699414000, 0.1264900000, 0.2570040000, 0.5567990000", \
                        "0.0299168000, 0.0346221000, 0.0453800000, 0.0699370000, 0.1265090000, 0.2568320000, 0.5568330000", \
                        "0.0304577000, 0.0349840000, 0.0454360000, 0.0698710000, 0.1264540000, 0.2569950000, 0.5568010000", \
                        "0.0382140000, 0.0421830000, 0.0513850000, 0.0736170000, 0.1275050000, 0.2570140000, 0.5567460000", \
                        "0.0580490000, 0.0626230000, 0.0730690000, 0.0951330000, 0.1424310000, 0.2613840000, 0.5567820000", \
                        "0.0956140000, 0.1012920000, 0.1163600000, 0.1435050000, 0.1960070000, 0.3041320000, 0.5704700000", \
                        "0.1628300000, 0.1729700000, 0.1942200000, 0.2345500000, 0.3059500000, 0.4318000000, 0.6794800000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1040610000, 0.1139610000, 0.1362920000, 0.1868890000, 0.3038590000, 0.5775710000, 1.2095000000", \
                        "0.1082360000, 0.1181790000, 0.1406870000, 0.1917380000, 0.3089890000, 0.5814710000, 1.2136200000", \
                        "0.1155020000, 0.1256120000, 0.1485470000, 0.2005710000, 0.3191660000, 0.5919950000, 1.2241000000", \
                        "0.1297590000, 0.1400320000, 0.1633680000, 0.2162920000, 0.3373020000, 0.6151670000, 1.2509000000", \
                        "0.1832670000, 0.1956860000, 0.2221840000, 0.2767860000, 0.3982360000, 0.6761500000, 1.3126300000", \
                        "0.2756320000, 0.2937910000, 0.3307670000, 0.4021340000, 0.5375580000, 0.8161030000, 1.4529900000", \
                        "0.4220010000, 0.4514590000, 0.5104140000, 0.6190850000, 0.8067440000, 1.1344600000, 1.7773300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0783162000, 0.0921129000, 0.1236410000, 0.1956970000, 0.3607670000, 0.7397070000, 1.6108230000", \
                        "0.0783120000, 0.0921120000, 0.1236490000, 0.1957080000, 0.3607820000, 0.7397440000, 1.6108310000", \
                        "0.0782540000, 0.0920740000, 0.1236580000, 0.1957040000, 0.3607630000, 0.7397970000, 1.6108330000", \
                        "0.0769040000, 0.0912220000, 0.1235580000, 0.1957150000, 0.3608140000, 0.7397950000, 1.6108130000", \
                        "0.0799790000, 0.0914030000, 0.1189740000, 0.1908720000, 0.3584920000, 0.7397740000, 1.6107910000", \
                        "0.1192720000, 0.1326890000, 0.1621190000, 0.2255530000, 0.3669980000, 0.7338920000, 1.6108000000", \
                        "0.2017800000, 0.2195500000, 0.2562800000, 0.3298600000, 0.4757800000, 0.7913600000, 1.6030300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1231250000, 0.1277680000, 0.1369630000, 0.1541750000, 0.1859720000, 0.2491320000, 0.4322250000", \
                        "0.1256840000, 0.1303260000, 0.1395360000, 0.1567980000, 0.1889440000, 0.2501820000, 0.4362310000", \
                        "0.1360700000, 0.1406820000, 0.1498630000, 0.1671710000, 0.1993630000, 0.2624540000, 0.4466040000", \
                        "0.1645140000, 0.1690780000, 0.1782330000, 0.1956150000, 0.2280450000, 0.2916060000, 0.4713980000", \
                        "0.2301830000, 0.2349640000, 0.2444530000, 0.2624080000, 0.2952660000, 0.3591000000, 0.5283470000", \
                        "0.3411760000, 0.3472810000, 0.3584870000, 0.3790130000, 0.4146720000, 0.4812160000, 0.6604960000", \
                        "0.5220790000, 0.5296820000, 0.5442140000, 0.5699950000, 0.6120140000, 0.6828000000, 0.9334210000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0303115000, 0.0349285000, 0.0455483000, 0.0699654000, 0.1264674000, 0.2569800000, 0.5568290000", \
                        "0.0299109000, 0.0346561000, 0.0454143000, 0.0699778000, 0.1264954000, 0.2567690000, 0.5568160000", \
                        "0.0309982000, 0.0352601000, 0.0454070000, 0.0697450000, 0.1265540000, 0.2569180000, 0.5568290000", \
                        "0.0433040000, 0.0474400000, 0.0562060000, 0.0762970000, 0.1279170000, 0.2570090000, 0.5567260000", \
                        "0.0680500000, 0.0740420000, 0.0860380000, 0.1093890000, 0.1528100000, 0.2636950000, 0.5568190000", \
                        "0.1105430000, 0.1186470000, 0.1375460000, 0.1708970000, 0.2296200000, 0.3320870000, 0.5780530000", \
                        "0.1829000000, 0.1975800000, 0.2263700000, 0.2785400000, 0.3663700000, 0.5087900000, 0.7477600000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0071898814, 0.0072798030, 0.0073771458, 0.0067326711, 0.0075812616, 0.0068812137, 0.0046757568", \
                        "0.0070513449, 0.0071570725, 0.0073334656, 0.0077217605, 0.0073687275, 0.0066027298, 0.0045803522", \
                        "0.0069226737, 0.0068265892, 0.0068795870, 0.0077683213, 0.0072019980, 0.0063999163, 0.0043395882", \
                        "0.0066357430, 0.0066946597, 0.0065853503, 0.0069250987, 0.0070269040, 0.0064773859, 0.0045493632", \
                        "0.0063301119, 0.0063014161, 0.0064323907, 0.0065141373, 0.0066448026, 0.0065062184, 0.0047653226", \
                        "0.0064438346, 0.0064121443, 0.0065570986, 0.0066531054, 0.0068921597, 0.0068616873, 0.0053974207", \
                        "0.0075020502, 0.0074666582, 0.0075478528, 0.0075995546, 0.0077563692, 0.0079930247, 0.0075295230");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0218176948, 0.0219413229, 0.0231336552, 0.0215402623, 0.0223170221, 0.0224526294, 0.0220702254", \
                        "0.0219713479, 0.0222144521, 0.0216829639, 0.0217886854, 0.0223017904, 0.0220424022, 0.0220198415", \
                        "0.0221755229, 0.0223386818, 0.0228190786, 0.0201489880, 0.0218007746, 0.0217974986, 0.0218832194", \
                        "0.0204010039, 0.0206527541, 0.0209634223, 0.0216112424, 0.0217228582, 0.0217670049, 0.0217503371", \
                        "0.0211626636, 0.0215116476, 0.0212752908, 0.0214757025, 0.0216618658, 0.0217268412, 0.0217508912", \
                        "0.0210040419, 0.0211531511, 0.0211279425, 0.0214474576, 0.0214641343, 0.0216539174, 0.0219671144", \
                        "0.0214279676, 0.0215002139, 0.0215725526, 0.0217175004, 0.0219805063, 0.0221495996, 0.0223751327");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0178879744, 0.0178974951, 0.0178996975, 0.0188538884, 0.0176572611, 0.0168759138, 0.0145997359", \
                        "0.0177623364, 0.0177809687, 0.0177661664, 0.0175135472, 0.0177495261, 0.0168604585, 0.0147396493", \
                        "0.0175579227, 0.0177391025, 0.0178259830, 0.0174547139, 0.0174871675, 0.0167790379, 0.0147090633", \
                        "0.0174052305, 0.0174019660, 0.0177108442, 0.0175913368, 0.0174602939, 0.0167349831, 0.0147101846", \
                        "0.0175605435, 0.0175636788, 0.0174935627, 0.0175145487, 0.0174476878, 0.0168705120, 0.0149390030", \
                        "0.0173808053, 0.0175208667, 0.0174352199, 0.0175752946, 0.0173885328, 0.0169424910, 0.0155598099", \
                        "0.0176014447, 0.0177000751, 0.0176148123, 0.0176937692, 0.0176929244, 0.0174461153, 0.0162799386");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0009681497, -0.0009539770, -0.0009553893, -0.0013850811, -0.0007533777, -0.0005992378, -0.0003885001", \
                        "-0.0011237735, -0.0010491571, -0.0009943264, -0.0006406466, -0.0008944667, -0.0008746801, -0.0007914821", \
                        "-0.0012226545, -0.0013763644, -0.0013987745, -0.0009045897, -0.0010608569, -0.0010057532, -0.0008946655", \
                        "-0.0013869624, -0.0013412190, -0.0015122729, -0.0013065537, -0.0011725317, -0.0010752679, -0.0009604977", \
                        "-0.0016816702, -0.0016489003, -0.0015661878, -0.0014432615, -0.0013177383, -0.0011620148, -0.0010154781", \
                        "-0.0016095679, -0.0016329130, -0.0015628991, -0.0015515883, -0.0013373419, -0.0011504216, -0.0012009212", \
                        "-0.0010229458, -0.0010734990, -0.0010782987, -0.0011634141, -0.0011978341, -0.0011184112, -0.0010775417");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0082166493, 0.0081915161, 0.0080374186, 0.0069817167, 0.0073605219, 0.0060919035, 0.0036104193", \
                        "0.0080341554, 0.0079770162, 0.0081858829, 0.0088711283, 0.0070171933, 0.0058121117, 0.0035857760", \
                        "0.0074284886, 0.0072628227, 0.0071413977, 0.0076059983, 0.0068840828, 0.0056282150, 0.0032913196", \
                        "0.0066833141, 0.0067095386, 0.0065529246, 0.0066747702, 0.0065543813, 0.0057594948, 0.0034991047", \
                        "0.0059579143, 0.0059764119, 0.0061568050, 0.0061983527, 0.0060301767, 0.0055665779, 0.0035540972", \
                        "0.0059861465, 0.0059632431, 0.0060598090, 0.0061134980, 0.0062984765, 0.0061443317, 0.0044974278", \
                        "0.0068972715, 0.0068872864, 0.0069822766, 0.0070360462, 0.0071974913, 0.0074085501, 0.0068448649");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0209374753, 0.0211174987, 0.0219962135, 0.0230947953, 0.0210428299, 0.0209123971, 0.0207109931", \
                        "0.0203308731, 0.0209176371, 0.0209105890, 0.0207425857, 0.0209459317, 0.0204394421, 0.0205417486", \
                        "0.0196114011, 0.0209500310, 0.0220805094, 0.0209833018, 0.0204187823, 0.0203483578, 0.0202696147", \
                        "0.0192824660, 0.0195599312, 0.0198820015, 0.0203419098, 0.0203231062, 0.0202348414, 0.0201537273", \
                        "0.0199786612, 0.0200980755, 0.0200985535, 0.0202868471, 0.0203958282, 0.0203884034, 0.0203184558", \
                        "0.0203045055, 0.0203698719, 0.0203425357, 0.0205980144, 0.0205857018, 0.0207269343, 0.0209889826", \
                        "0.0214716397, 0.0215432924, 0.0215036098, 0.0216384128, 0.0218450666, 0.0219929955, 0.0221644698");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0145851082, 0.0146511055, 0.0147722789, 0.0159058795, 0.0147096445, 0.0139354602, 0.0118075367", \
                        "0.0143558012, 0.0144408843, 0.0144878626, 0.0144228334, 0.0146883208, 0.0140119872, 0.0119322590", \
                        "0.0140459815, 0.0142689015, 0.0144404136, 0.0142335020, 0.0144113740, 0.0138317548, 0.0118447184", \
                        "0.0138550452, 0.0138745565, 0.0141966094, 0.0141959784, 0.0142298813, 0.0137032124, 0.0118161888", \
                        "0.0139285822, 0.0139572498, 0.0139239519, 0.0140110714, 0.0140635580, 0.0136673912, 0.0119327426", \
                        "0.0137846628, 0.0138781941, 0.0138577714, 0.0139711305, 0.0139325116, 0.0136243618, 0.0123209627", \
                        "0.0140284917, 0.0140658948, 0.0140186026, 0.0140670997, 0.0141014663, 0.0139603236, 0.0129055434");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0005949132, 0.0005612319, 0.0006487542, 0.0001746268, 0.0007424410, 0.0008760122, 0.0010451492", \
                        "0.0005253168, 0.0005345137, 0.0004965888, 0.0008118394, 0.0006539552, 0.0007195344, 0.0008060552", \
                        "0.0003468162, 0.0001929753, 0.0002175648, 0.0007003760, 0.0005721281, 0.0006368727, 0.0007475154", \
                        "0.0001775572, 0.0002173098, 0.0000761798, 0.0003036285, 0.0004486761, 0.0005861585, 0.0007101740", \
                        "-0.0001031459, -0.0000394020, 0.0000475671, 0.0001623156, 0.0003184125, 0.0005009373, 0.0006644286", \
                        "0.0001503060, 0.0001189820, 0.0001719178, 0.0001544180, 0.0003291327, 0.0005247354, 0.0004905161", \
                        "0.0011790388, 0.0010974883, 0.0010373471, 0.0008646933, 0.0007171962, 0.0006927095, 0.0006814442");
                }
            }
        }
    }
}
