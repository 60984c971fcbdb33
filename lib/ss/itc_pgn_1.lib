/* itc_pgn_1__ss_100C_1v60, written by python -m itty_carry.liberty from build/char/ss/itc_pgn_1.json */
library ("itc_pgn_1__ss_100C_1v60") {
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
    cell ("itc_pgn_1") {
        area : 18.7680000000;
        cell_leakage_power : 0.0298800800;
        leakage_power () {
            when : "!A&!B";
            value : 0.0252792000;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0280819200;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0359712000;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0301880000;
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
            capacitance : 0.0071046875;
            rise_capacitance : 0.0071071250;
            fall_capacitance : 0.0071022500;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0076479687;
            rise_capacitance : 0.0076673125;
            fall_capacitance : 0.0076286250;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("GN") {
            direction : "output";
            function : "!(A&B)";
            max_capacitance : 0.0741677000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0348983000, 0.0389603000, 0.0480143000, 0.0682629000, 0.1141800000, 0.2192080000, 0.4587310000", \
                        "0.0407890000, 0.0449289000, 0.0541605000, 0.0746947000, 0.1207410000, 0.2244370000, 0.4639890000", \
                        "0.0552315000, 0.0593191000, 0.0685983000, 0.0893535000, 0.1357940000, 0.2406320000, 0.4802450000", \
                        "0.0866857000, 0.0920586000, 0.1026850000, 0.1232530000, 0.1698160000, 0.2753410000, 0.5151390000", \
                        "0.1378760000, 0.1467490000, 0.1643920000, 0.1959840000, 0.2484560000, 0.3542440000, 0.5942940000", \
                        "0.2192240000, 0.2342960000, 0.2636970000, 0.3170750000, 0.4037600000, 0.5360180000, 0.7764590000", \
                        "0.3454080000, 0.3702190000, 0.4197280000, 0.5096120000, 0.6563190000, 0.8768920000, 1.1950800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0305906000, 0.0361325000, 0.0488748000, 0.0779669000, 0.1440769000, 0.2935940000, 0.6348350000", \
                        "0.0307658000, 0.0363259000, 0.0490792000, 0.0781551000, 0.1441467000, 0.2933830000, 0.6348670000", \
                        "0.0315190000, 0.0365930000, 0.0491210000, 0.0782200000, 0.1442290000, 0.2935580000, 0.6348500000", \
                        "0.0446070000, 0.0479640000, 0.0568760000, 0.0809970000, 0.1441130000, 0.2935130000, 0.6347370000", \
                        "0.0764330000, 0.0811770000, 0.0913030000, 0.1096230000, 0.1583460000, 0.2938330000, 0.6347390000", \
                        "0.1327880000, 0.1394250000, 0.1548280000, 0.1825300000, 0.2326570000, 0.3352490000, 0.6378900000", \
                        "0.2307600000, 0.2436600000, 0.2692900000, 0.3151800000, 0.3906400000, 0.5122800000, 0.7439400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0561239000, 0.0629297000, 0.0781029000, 0.1119510000, 0.1885830000, 0.3633750000, 0.7648530000", \
                        "0.0593307000, 0.0662883000, 0.0817844000, 0.1161370000, 0.1932960000, 0.3675170000, 0.7691240000", \
                        "0.0689476000, 0.0758946000, 0.0915344000, 0.1263540000, 0.2043120000, 0.3792390000, 0.7810910000", \
                        "0.0947366000, 0.1019400000, 0.1168810000, 0.1514510000, 0.2299260000, 0.4059380000, 0.8083160000", \
                        "0.1362820000, 0.1471800000, 0.1694810000, 0.2117560000, 0.2908350000, 0.4672350000, 0.8702830000", \
                        "0.1925080000, 0.2093290000, 0.2439000000, 0.3090720000, 0.4224250000, 0.6109660000, 1.0137400000", \
                        "0.2582800000, 0.2846850000, 0.3387750000, 0.4406890000, 0.6165310000, 0.9003550000, 1.3485800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0514651000, 0.0600494000, 0.0798816000, 0.1254952000, 0.2285790000, 0.4655460000, 1.0108980000", \
                        "0.0513916000, 0.0600048000, 0.0798538000, 0.1255040000, 0.2285930000, 0.4654950000, 1.0109310000", \
                        "0.0507620000, 0.0595350000, 0.0796020000, 0.1254370000, 0.2286650000, 0.4654590000, 1.0109550000", \
                        "0.0583410000, 0.0653050000, 0.0822650000, 0.1251720000, 0.2284300000, 0.4655500000, 1.0109140000", \
                        "0.0885330000, 0.0967670000, 0.1133460000, 0.1467120000, 0.2346610000, 0.4652900000, 1.0109500000", \
                        "0.1426580000, 0.1538150000, 0.1763810000, 0.2202170000, 0.3007720000, 0.4902890000, 1.0109400000", \
                        "0.2375800000, 0.2542300000, 0.2884000000, 0.3519500000, 0.4632100000, 0.6581300000, 1.0827900000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0463536000, 0.0506419000, 0.0601924000, 0.0813795000, 0.1287800000, 0.2368770000, 0.4842280000", \
                        "0.0522500000, 0.0566057000, 0.0662904000, 0.0876787000, 0.1352160000, 0.2418130000, 0.4891220000", \
                        "0.0664219000, 0.0708181000, 0.0806242000, 0.1022490000, 0.1501580000, 0.2580190000, 0.5054290000", \
                        "0.1006150000, 0.1049520000, 0.1143830000, 0.1359070000, 0.1840980000, 0.2926780000, 0.5402790000", \
                        "0.1617870000, 0.1688540000, 0.1838570000, 0.2121680000, 0.2625210000, 0.3714260000, 0.6192410000", \
                        "0.2599980000, 0.2723180000, 0.2972550000, 0.3439950000, 0.4247700000, 0.5530720000, 0.8009800000", \
                        "0.4151370000, 0.4351620000, 0.4765510000, 0.5555020000, 0.6910890000, 0.9037960000, 1.2198400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0416150000, 0.0471116000, 0.0597845000, 0.0889423000, 0.1558794000, 0.3090000000, 0.6600840000", \
                        "0.0417317000, 0.0472498000, 0.0599414000, 0.0890589000, 0.1559540000, 0.3090100000, 0.6601440000", \
                        "0.0413240000, 0.0469560000, 0.0598710000, 0.0891630000, 0.1559700000, 0.3089690000, 0.6600780000", \
                        "0.0481020000, 0.0525580000, 0.0632900000, 0.0897670000, 0.1558380000, 0.3090350000, 0.6601010000", \
                        "0.0789230000, 0.0836840000, 0.0936940000, 0.1129110000, 0.1657320000, 0.3087120000, 0.6601120000", \
                        "0.1337970000, 0.1417920000, 0.1566310000, 0.1848170000, 0.2358390000, 0.3450670000, 0.6620600000", \
                        "0.2332300000, 0.2457900000, 0.2709800000, 0.3168800000, 0.3932800000, 0.5180900000, 0.7611000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0737340000, 0.0806568000, 0.0959969000, 0.1300850000, 0.2068060000, 0.3816390000, 0.7831170000", \
                        "0.0773942000, 0.0844944000, 0.1001940000, 0.1348440000, 0.2120950000, 0.3863490000, 0.7879790000", \
                        "0.0868178000, 0.0939737000, 0.1098980000, 0.1451090000, 0.2233610000, 0.3979730000, 0.7998660000", \
                        "0.1090100000, 0.1159820000, 0.1316620000, 0.1668920000, 0.2458020000, 0.4221240000, 0.8245970000", \
                        "0.1487080000, 0.1577860000, 0.1770610000, 0.2167440000, 0.2968360000, 0.4739860000, 0.8774210000", \
                        "0.2095620000, 0.2232290000, 0.2513330000, 0.3054850000, 0.4060200000, 0.5942420000, 0.9991220000", \
                        "0.2844490000, 0.3069900000, 0.3530200000, 0.4392260000, 0.5884940000, 0.8370210000, 1.2796700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0524066000, 0.0609368000, 0.0806890000, 0.1259540000, 0.2287080000, 0.4654740000, 1.0109070000", \
                        "0.0523844000, 0.0609247000, 0.0806890000, 0.1259720000, 0.2287420000, 0.4654640000, 1.0109540000", \
                        "0.0522190000, 0.0608050000, 0.0806070000, 0.1259730000, 0.2287590000, 0.4653680000, 1.0109730000", \
                        "0.0547170000, 0.0626190000, 0.0811460000, 0.1257840000, 0.2287320000, 0.4655000000, 1.0109630000", \
                        "0.0734900000, 0.0811600000, 0.0985460000, 0.1375430000, 0.2325050000, 0.4654370000, 1.0109150000", \
                        "0.1142100000, 0.1234150000, 0.1424110000, 0.1843770000, 0.2726570000, 0.4817110000, 1.0108700000", \
                        "0.1975100000, 0.2096300000, 0.2356300000, 0.2872300000, 0.3865700000, 0.5886200000, 1.0585400000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0125668285, 0.0126711106, 0.0127911399, 0.0129134593, 0.0130762708, 0.0131025515, 0.0131840153", \
                        "0.0124247488, 0.0125458397, 0.0127141989, 0.0128726933, 0.0129792825, 0.0131746144, 0.0132698912", \
                        "0.0122307137, 0.0123473090, 0.0125267615, 0.0127471393, 0.0129192528, 0.0129131115, 0.0130254915", \
                        "0.0120375071, 0.0121196523, 0.0122747504, 0.0125034526, 0.0127551498, 0.0129443054, 0.0131048560", \
                        "0.0118936396, 0.0119460036, 0.0120668015, 0.0121924494, 0.0124284047, 0.0127303197, 0.0129621781", \
                        "0.0117962976, 0.0119137725, 0.0119238227, 0.0119204933, 0.0120844538, 0.0123164157, 0.0125795965", \
                        "0.0120327904, 0.0119927120, 0.0119441492, 0.0118843037, 0.0118357243, 0.0118578789, 0.0119915887");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0021955226, 0.0022533717, 0.0023199193, 0.0023482259, 0.0024701776, 0.0025249265, 0.0025384319", \
                        "0.0020390326, 0.0021142203, 0.0022327475, 0.0023788182, 0.0024557418, 0.0025180496, 0.0025534999", \
                        "0.0018234611, 0.0019096058, 0.0020615420, 0.0022713288, 0.0024732746, 0.0025618986, 0.0026377422", \
                        "0.0015956390, 0.0016527602, 0.0017921012, 0.0020124877, 0.0022909246, 0.0025220236, 0.0026717076", \
                        "0.0013987124, 0.0014257714, 0.0014920721, 0.0016413130, 0.0018808092, 0.0022032776, 0.0024597059", \
                        "0.0013533692, 0.0013686652, 0.0013639033, 0.0014182167, 0.0015379267, 0.0017825346, 0.0020994584", \
                        "0.0016395310, 0.0016158656, 0.0015500304, 0.0014557173, 0.0013783778, 0.0013867355, 0.0015509485");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0140621571, 0.0141247050, 0.0141986588, 0.0142768220, 0.0143958379, 0.0144537800, 0.0145671538", \
                        "0.0139473765, 0.0140252760, 0.0141334576, 0.0142313191, 0.0143106446, 0.0144918446, 0.0146186130", \
                        "0.0137888433, 0.0138678738, 0.0139999977, 0.0141634089, 0.0143033127, 0.0142784114, 0.0144156472", \
                        "0.0136218759, 0.0136927909, 0.0138169806, 0.0140087120, 0.0142245584, 0.0144157086, 0.0145976552", \
                        "0.0135276162, 0.0135687205, 0.0136470196, 0.0137578423, 0.0140151101, 0.0143108957, 0.0145566749", \
                        "0.0134837771, 0.0136120404, 0.0136487383, 0.0136694705, 0.0138377028, 0.0140821863, 0.0143645094", \
                        "0.0137809480, 0.0137592683, 0.0137419661, 0.0137253480, 0.0137229898, 0.0137943508, 0.0139664596");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0016191594, 0.0016809788, 0.0017561827, 0.0017856119, 0.0019332722, 0.0019923822, 0.0019928474", \
                        "0.0014488895, 0.0015374817, 0.0016578950, 0.0018272196, 0.0019336818, 0.0019896944, 0.0020229832", \
                        "0.0012176088, 0.0013151510, 0.0014819942, 0.0017083443, 0.0019207011, 0.0020543925, 0.0021328397", \
                        "0.0009807227, 0.0010607867, 0.0012129245, 0.0014641643, 0.0017901866, 0.0020678519, 0.0022285942", \
                        "0.0007832001, 0.0008414016, 0.0009226961, 0.0011207687, 0.0014123050, 0.0017770759, 0.0020673264", \
                        "0.0006502846, 0.0006902155, 0.0007331343, 0.0008548324, 0.0010736422, 0.0014138678, 0.0018028450", \
                        "0.0006977274, 0.0007033178, 0.0007077976, 0.0007327995, 0.0008138545, 0.0009937027, 0.0013072308");
                }
            }
        }
        pin ("PN") {
            direction : "output";
            function : "!(A^B)";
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
                    values("0.1895320000, 0.2066570000, 0.2426140000, 0.3188420000, 0.4889550000, 0.8807420000, 1.8591500000", \
                        "0.1943990000, 0.2115310000, 0.2475570000, 0.3239460000, 0.4941360000, 0.8850540000, 1.8625300000", \
                        "0.2059270000, 0.2230210000, 0.2590770000, 0.3357280000, 0.5063060000, 0.8975820000, 1.8767800000", \
                        "0.2327310000, 0.2496200000, 0.2855190000, 0.3625170000, 0.5338780000, 0.9259320000, 1.9082600000", \
                        "0.2938890000, 0.3106830000, 0.3465740000, 0.4240390000, 0.5966170000, 0.9896350000, 1.9795900000", \
                        "0.3953630000, 0.4128500000, 0.4497480000, 0.5288240000, 0.7118040000, 1.1468100000, 2.1436400000", \
                        "0.5388860000, 0.5757740000, 0.6614820000, 0.8178470000, 1.0800700000, 1.5269200000, 2.5227500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1025112000, 0.1237049000, 0.1722420000, 0.2834210000, 0.5387690000, 1.1263230000, 2.4781280000", \
                        "0.1025385000, 0.1237520000, 0.1722760000, 0.2834360000, 0.5387750000, 1.1263770000, 2.4781320000", \
                        "0.1023180000, 0.1236630000, 0.1722770000, 0.2834530000, 0.5387780000, 1.1263740000, 2.4781280000", \
                        "0.1004680000, 0.1218850000, 0.1716190000, 0.2833590000, 0.5388210000, 1.1263380000, 2.4781180000", \
                        "0.1191000000, 0.1362570000, 0.1779920000, 0.2825290000, 0.5387480000, 1.1263370000, 2.4781100000", \
                        "0.1798170000, 0.2000140000, 0.2413490000, 0.3241610000, 0.5466100000, 1.1263100000, 2.4781100000", \
                        "0.2917200000, 0.3214900000, 0.3800000000, 0.4857900000, 0.6757200000, 1.1607800000, 2.4781000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.2816810000, 0.2948240000, 0.3229620000, 0.3832000000, 0.5170720000, 0.8227280000, 1.5300000000", \
                        "0.2861450000, 0.2993000000, 0.3274760000, 0.3878090000, 0.5212730000, 0.8249220000, 1.5322300000", \
                        "0.2981500000, 0.3113200000, 0.3395420000, 0.3999510000, 0.5335730000, 0.8395490000, 1.5467800000", \
                        "0.3296880000, 0.3428940000, 0.3712240000, 0.4318280000, 0.5655990000, 0.8718400000, 1.5789500000", \
                        "0.4074450000, 0.4210920000, 0.4498040000, 0.5110310000, 0.6453030000, 0.9517300000, 1.6585900000", \
                        "0.5864950000, 0.6006180000, 0.6306560000, 0.6930800000, 0.8285470000, 1.1354300000, 1.8421300000", \
                        "0.9076760000, 0.9243840000, 0.9585110000, 1.0264100000, 1.1667300000, 1.4758800000, 2.1823300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0890300000, 0.1043120000, 0.1381460000, 0.2140530000, 0.3897240000, 0.8010000000, 1.7523340000", \
                        "0.0890460000, 0.1043310000, 0.1381700000, 0.2140670000, 0.3897370000, 0.8009690000, 1.7523470000", \
                        "0.0891000000, 0.1043620000, 0.1382010000, 0.2140760000, 0.3897230000, 0.8009640000, 1.7523520000", \
                        "0.0892720000, 0.1045850000, 0.1382740000, 0.2140920000, 0.3898070000, 0.8009940000, 1.7523120000", \
                        "0.0903280000, 0.1054350000, 0.1390370000, 0.2141230000, 0.3898470000, 0.8009930000, 1.7523500000", \
                        "0.1042620000, 0.1204300000, 0.1531690000, 0.2213980000, 0.3901800000, 0.8010300000, 1.7523500000", \
                        "0.1838500000, 0.2054200000, 0.2479800000, 0.3273800000, 0.4812600000, 0.8158300000, 1.7524100000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1947700000, 0.2119010000, 0.2481770000, 0.3255080000, 0.4972340000, 0.8903880000, 1.8818600000", \
                        "0.2003980000, 0.2175440000, 0.2538790000, 0.3313630000, 0.5031890000, 0.8953710000, 1.8866600000", \
                        "0.2122460000, 0.2293810000, 0.2657440000, 0.3433810000, 0.5156620000, 0.9078750000, 1.9029900000", \
                        "0.2372610000, 0.2542870000, 0.2905150000, 0.3682420000, 0.5408100000, 0.9394110000, 1.9353400000", \
                        "0.2919770000, 0.3089240000, 0.3450590000, 0.4228570000, 0.5959800000, 1.0052500000, 2.0014100000", \
                        "0.3914680000, 0.4091620000, 0.4461900000, 0.5250820000, 0.7168160000, 1.1519400000, 2.1485600000", \
                        "0.5603150000, 0.5952420000, 0.6648030000, 0.7962520000, 1.0363100000, 1.4875400000, 2.4857000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1038460000, 0.1247700000, 0.1729000000, 0.2836490000, 0.5387680000, 1.1263370000, 2.4781170000", \
                        "0.1038620000, 0.1247930000, 0.1729210000, 0.2836600000, 0.5387730000, 1.1263720000, 2.4781340000", \
                        "0.1038520000, 0.1247970000, 0.1729470000, 0.2836890000, 0.5388110000, 1.1263610000, 2.4781310000", \
                        "0.1034760000, 0.1245400000, 0.1728080000, 0.2836890000, 0.5388380000, 1.1263650000, 2.4781180000", \
                        "0.1115440000, 0.1306430000, 0.1754740000, 0.2832920000, 0.5388810000, 1.1263530000, 2.4781200000", \
                        "0.1505310000, 0.1698510000, 0.2128070000, 0.3078410000, 0.5450200000, 1.1263600000, 2.4781300000", \
                        "0.2394000000, 0.2626500000, 0.3120400000, 0.4142700000, 0.6279400000, 1.1534700000, 2.4781100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.2633430000, 0.2788520000, 0.3103950000, 0.3737440000, 0.5070950000, 0.8052560000, 1.4900100000", \
                        "0.2688830000, 0.2843960000, 0.3159610000, 0.3793890000, 0.5127160000, 0.8088520000, 1.4935700000", \
                        "0.2828650000, 0.2983710000, 0.3299430000, 0.3934250000, 0.5268890000, 0.8251030000, 1.5098100000", \
                        "0.3167140000, 0.3321780000, 0.3637040000, 0.4271910000, 0.5607730000, 0.8595640000, 1.5442800000", \
                        "0.3973980000, 0.4127740000, 0.4441870000, 0.5076160000, 0.6413510000, 0.9404410000, 1.6252400000", \
                        "0.5835070000, 0.5989730000, 0.6304420000, 0.6939180000, 0.8278640000, 1.1272400000, 1.8122700000", \
                        "0.9291300000, 0.9470440000, 0.9822370000, 1.0498700000, 1.1865200000, 1.4865200000, 2.1714300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0758278000, 0.0912876000, 0.1262190000, 0.2053960000, 0.3861370000, 0.8004970000, 1.7523350000", \
                        "0.0761320000, 0.0915880000, 0.1264960000, 0.2055880000, 0.3861700000, 0.8005540000, 1.7523030000", \
                        "0.0764420000, 0.0919100000, 0.1267750000, 0.2058320000, 0.3863300000, 0.8005720000, 1.7523000000", \
                        "0.0762090000, 0.0918600000, 0.1268500000, 0.2059800000, 0.3863760000, 0.8005140000, 1.7523410000", \
                        "0.0852880000, 0.0990740000, 0.1318120000, 0.2078970000, 0.3863530000, 0.8005760000, 1.7523270000", \
                        "0.1187430000, 0.1344520000, 0.1681020000, 0.2394130000, 0.4017160000, 0.8014700000, 1.7523100000", \
                        "0.1956100000, 0.2164300000, 0.2582200000, 0.3390400000, 0.5003400000, 0.8557900000, 1.7582000000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0147226881, 0.0147381881, 0.0147489350, 0.0147510151, 0.0145781068, 0.0139506467, 0.0121486831", \
                        "0.0146235287, 0.0146510924, 0.0146883088, 0.0146920254, 0.0145690745, 0.0140131467, 0.0122158534", \
                        "0.0145060792, 0.0145437184, 0.0145995811, 0.0146408305, 0.0145353446, 0.0139419397, 0.0121546885", \
                        "0.0144071685, 0.0144414688, 0.0145020776, 0.0145698879, 0.0145148201, 0.0139739371, 0.0122168609", \
                        "0.0143661724, 0.0143875208, 0.0144317922, 0.0145010183, 0.0144914121, 0.0140177764, 0.0123222767", \
                        "0.0144172147, 0.0144062918, 0.0144381354, 0.0144638124, 0.0144781560, 0.0141120107, 0.0125401368", \
                        "0.0146129450, 0.0145897520, 0.0145784264, 0.0145764907, 0.0145647338, 0.0143292699, 0.0129986320");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0047437166, -0.0046972065, -0.0046415085, -0.0045825422, -0.0044223913, -0.0042833154, -0.0041856084", \
                        "-0.0048150367, -0.0047448734, -0.0046587039, -0.0045578652, -0.0044898809, -0.0043389626, -0.0042333310", \
                        "-0.0049591873, -0.0048614720, -0.0047308443, -0.0045799185, -0.0044478368, -0.0044332546, -0.0043179192", \
                        "-0.0051448830, -0.0050524362, -0.0048956811, -0.0046879488, -0.0044895824, -0.0043339337, -0.0041965592", \
                        "-0.0053307970, -0.0052595274, -0.0051176900, -0.0048902065, -0.0046263105, -0.0043951805, -0.0042186748", \
                        "-0.0054887348, -0.0054237853, -0.0053244658, -0.0051180859, -0.0048364734, -0.0045341722, -0.0042842658", \
                        "-0.0055689508, -0.0055208108, -0.0054374972, -0.0052901075, -0.0050534726, -0.0047439902, -0.0044306327");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0021955226, 0.0022777425, 0.0023690580, 0.0023671162, 0.0022502446, 0.0016441264, 0.0001777847", \
                        "0.0020390326, 0.0021117131, 0.0022081690, 0.0022292108, 0.0020734340, 0.0013167902, -0.0001508767", \
                        "0.0018234611, 0.0018980693, 0.0020008011, 0.0020433498, 0.0018498585, 0.0011643998, -0.0003009860", \
                        "0.0015956390, 0.0016463865, 0.0017353314, 0.0018033260, 0.0016884184, 0.0011249370, -0.0003245955", \
                        "0.0013987124, 0.0014441892, 0.0015225005, 0.0016236095, 0.0016197613, 0.0011723254, -0.0002257979", \
                        "0.0013533692, 0.0014021595, 0.0014541826, 0.0015731007, 0.0016583313, 0.0013999365, 0.0001630514", \
                        "0.0016395310, 0.0016746982, 0.0017281659, 0.0018167092, 0.0019496740, 0.0019629197, 0.0011657675");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0125668285, 0.0125546763, 0.0124800705, 0.0123213029, 0.0121596591, 0.0117576203, 0.0116683572", \
                        "0.0124247488, 0.0124110379, 0.0123452174, 0.0121688603, 0.0119206091, 0.0115956347, 0.0115041293", \
                        "0.0122307137, 0.0122159261, 0.0121467526, 0.0119806248, 0.0117147425, 0.0113648204, 0.0112716643", \
                        "0.0120375071, 0.0120160074, 0.0119598816, 0.0118046668, 0.0115881471, 0.0114085324, 0.0113012859", \
                        "0.0118936396, 0.0118866924, 0.0118534856, 0.0117482574, 0.0116274749, 0.0114399221, 0.0113128513", \
                        "0.0117962976, 0.0117907033, 0.0118691040, 0.0118374958, 0.0117539601, 0.0116078880, 0.0114757685", \
                        "0.0120327904, 0.0120379811, 0.0120756394, 0.0121249717, 0.0121378420, 0.0120724006, 0.0119535271");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0153961933, 0.0154042209, 0.0154109965, 0.0153982597, 0.0152346788, 0.0146010968, 0.0127807148", \
                        "0.0153445139, 0.0153605562, 0.0153885195, 0.0153712393, 0.0152504909, 0.0146660094, 0.0128494049", \
                        "0.0152892059, 0.0153011458, 0.0153352354, 0.0153463789, 0.0152155537, 0.0146313143, 0.0128202054", \
                        "0.0152347787, 0.0152554599, 0.0152868565, 0.0153121874, 0.0152086144, 0.0146119198, 0.0128203708", \
                        "0.0151935253, 0.0152113130, 0.0152427394, 0.0152827835, 0.0152192369, 0.0146899295, 0.0129521964", \
                        "0.0151885246, 0.0151877424, 0.0152150564, 0.0152464530, 0.0152411120, 0.0148398943, 0.0132260388", \
                        "0.0151873324, 0.0151881641, 0.0152065655, 0.0152425110, 0.0152749024, 0.0150763815, 0.0137706513");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0048107917, -0.0048014571, -0.0047909900, -0.0048007384, -0.0046416181, -0.0045680086, -0.0045167713", \
                        "-0.0048783352, -0.0048671169, -0.0048572432, -0.0048040326, -0.0047801237, -0.0047220910, -0.0046723699", \
                        "-0.0049783632, -0.0049488367, -0.0049173344, -0.0048667702, -0.0048066666, -0.0048111255, -0.0047574596", \
                        "-0.0050982456, -0.0050685190, -0.0050156970, -0.0049430427, -0.0048646899, -0.0047995402, -0.0047363601", \
                        "-0.0052158001, -0.0051912336, -0.0051308677, -0.0050472453, -0.0049451315, -0.0048476863, -0.0047693436", \
                        "-0.0052952079, -0.0052714702, -0.0052386960, -0.0051579180, -0.0050423388, -0.0049146000, -0.0047992927", \
                        "-0.0052964343, -0.0052814202, -0.0052589332, -0.0052133441, -0.0051247608, -0.0049965556, -0.0048646601");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0016191594, 0.0016935296, 0.0018007046, 0.0018768323, 0.0018905001, 0.0013675683, -0.0000665051", \
                        "0.0014488895, 0.0015213414, 0.0016276122, 0.0017359151, 0.0017174937, 0.0010317251, -0.0003940901", \
                        "0.0012176088, 0.0012977907, 0.0014073582, 0.0014974615, 0.0013879665, 0.0008953862, -0.0005253432", \
                        "0.0009807227, 0.0010472574, 0.0011577876, 0.0012560588, 0.0012302425, 0.0007809774, -0.0006222070", \
                        "0.0007832001, 0.0008468954, 0.0009303183, 0.0010659226, 0.0010513060, 0.0006528247, -0.0006988506", \
                        "0.0006502846, 0.0006976376, 0.0007752587, 0.0009048001, 0.0010055841, 0.0007715167, -0.0004199343", \
                        "0.0006977274, 0.0007323484, 0.0008001146, 0.0009098529, 0.0010568872, 0.0010765133, 0.0002932276");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0140621571, 0.0141636606, 0.0143182499, 0.0144983991, 0.0146877915, 0.0147158981, 0.0148457278", \
                        "0.0139473765, 0.0140509131, 0.0142140037, 0.0143740993, 0.0145162722, 0.0145835931, 0.0147110015", \
                        "0.0137888433, 0.0138815039, 0.0140407713, 0.0142215674, 0.0143451192, 0.0142604428, 0.0143842687", \
                        "0.0136218759, 0.0137076258, 0.0138539431, 0.0140267968, 0.0141715301, 0.0142894394, 0.0144149477", \
                        "0.0135276162, 0.0135895439, 0.0137460411, 0.0139301747, 0.0141384273, 0.0143019849, 0.0144340364", \
                        "0.0134837771, 0.0135522213, 0.0136932733, 0.0138676410, 0.0140743311, 0.0142655403, 0.0144119508", \
                        "0.0137809480, 0.0138210865, 0.0139081287, 0.0140620727, 0.0142655717, 0.0144797817, 0.0146606919");
                }
            }
        }
    }
}
