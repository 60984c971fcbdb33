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
            capacitance : 0.0071052812;
            rise_capacitance : 0.0071071250;
            fall_capacitance : 0.0071034375;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0076476875;
            rise_capacitance : 0.0076673125;
            fall_capacitance : 0.0076280625;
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
                        "0.1378620000, 0.1467350000, 0.1643920000, 0.1959630000, 0.2484560000, 0.3542440000, 0.5942940000", \
                        "0.2191930000, 0.2342240000, 0.2636800000, 0.3170750000, 0.4037600000, 0.5360180000, 0.7764590000", \
                        "0.3454080000, 0.3702190000, 0.4197280000, 0.5096120000, 0.6563190000, 0.8768920000, 1.1950800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0305906000, 0.0361325000, 0.0488748000, 0.0779669000, 0.1440769000, 0.2935940000, 0.6348350000", \
                        "0.0307658000, 0.0363259000, 0.0490792000, 0.0781551000, 0.1441467000, 0.2933830000, 0.6348670000", \
                        "0.0315190000, 0.0365930000, 0.0491210000, 0.0782200000, 0.1442290000, 0.2935580000, 0.6348500000", \
                        "0.0446070000, 0.0479640000, 0.0568760000, 0.0809970000, 0.1441130000, 0.2935130000, 0.6347370000", \
                        "0.0762260000, 0.0811100000, 0.0913030000, 0.1097430000, 0.1583460000, 0.2938330000, 0.6347390000", \
                        "0.1329000000, 0.1399100000, 0.1547540000, 0.1825300000, 0.2326570000, 0.3352490000, 0.6378900000", \
                        "0.2307600000, 0.2436600000, 0.2692900000, 0.3151800000, 0.3906400000, 0.5122800000, 0.7439400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0561239000, 0.0629297000, 0.0781029000, 0.1119510000, 0.1885830000, 0.3633750000, 0.7648530000", \
                        "0.0593307000, 0.0662883000, 0.0817844000, 0.1161370000, 0.1932960000, 0.3675170000, 0.7691240000", \
                        "0.0689476000, 0.0758946000, 0.0915344000, 0.1263540000, 0.2043120000, 0.3792390000, 0.7810910000", \
                        "0.0947366000, 0.1019400000, 0.1168810000, 0.1514510000, 0.2299260000, 0.4059380000, 0.8083160000", \
                        "0.1362570000, 0.1471690000, 0.1694810000, 0.2117340000, 0.2908350000, 0.4672350000, 0.8702830000", \
                        "0.1924630000, 0.2093870000, 0.2438870000, 0.3090720000, 0.4224250000, 0.6109660000, 1.0137400000", \
                        "0.2582800000, 0.2846850000, 0.3387750000, 0.4406890000, 0.6165310000, 0.9003550000, 1.3485800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0514651000, 0.0600494000, 0.0798816000, 0.1254952000, 0.2285790000, 0.4655460000, 1.0108980000", \
                        "0.0513916000, 0.0600048000, 0.0798538000, 0.1255040000, 0.2285930000, 0.4654950000, 1.0109310000", \
                        "0.0507620000, 0.0595350000, 0.0796020000, 0.1254370000, 0.2286650000, 0.4654590000, 1.0109550000", \
                        "0.0583410000, 0.0653050000, 0.0822650000, 0.1251720000, 0.2284300000, 0.4655500000, 1.0109140000", \
                        "0.0887480000, 0.0967610000, 0.1133460000, 0.1467910000, 0.2346610000, 0.4652900000, 1.0109500000", \
                        "0.1428750000, 0.1540620000, 0.1764940000, 0.2202170000, 0.3007720000, 0.4902890000, 1.0109400000", \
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
                        "0.1616790000, 0.1689080000, 0.1838570000, 0.2121220000, 0.2625210000, 0.3714260000, 0.6192410000", \
                        "0.2599400000, 0.2724540000, 0.2971580000, 0.3439950000, 0.4247700000, 0.5530720000, 0.8009800000", \
                        "0.4151370000, 0.4351620000, 0.4765510000, 0.5555020000, 0.6910890000, 0.9037960000, 1.2198400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0416150000, 0.0471116000, 0.0597845000, 0.0889423000, 0.1558794000, 0.3090000000, 0.6600840000", \
                        "0.0417317000, 0.0472498000, 0.0599414000, 0.0890589000, 0.1559540000, 0.3090100000, 0.6601440000", \
                        "0.0413240000, 0.0469560000, 0.0598710000, 0.0891630000, 0.1559700000, 0.3089690000, 0.6600780000", \
                        "0.0481020000, 0.0525580000, 0.0632900000, 0.0897670000, 0.1558380000, 0.3090350000, 0.6601010000", \
                        "0.0788820000, 0.0837930000, 0.0936940000, 0.1128190000, 0.1657320000, 0.3087120000, 0.6601120000", \
                        "0.1339640000, 0.1415460000, 0.1568150000, 0.1848170000, 0.2358390000, 0.3450670000, 0.6620600000", \
                        "0.2332300000, 0.2457900000, 0.2709800000, 0.3168800000, 0.3932800000, 0.5180900000, 0.7611000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0737340000, 0.0806568000, 0.0959969000, 0.1300850000, 0.2068060000, 0.3816390000, 0.7831170000", \
                        "0.0773942000, 0.0844944000, 0.1001940000, 0.1348440000, 0.2120950000, 0.3863490000, 0.7879790000", \
                        "0.0868178000, 0.0939737000, 0.1098980000, 0.1451090000, 0.2233610000, 0.3979730000, 0.7998660000", \
                        "0.1090100000, 0.1159820000, 0.1316620000, 0.1668920000, 0.2458020000, 0.4221240000, 0.8245970000", \
                        "0.1487050000, 0.1577930000, 0.1770610000, 0.2167390000, 0.2968360000, 0.4739860000, 0.8774210000", \
                        "0.2096310000, 0.2232060000, 0.2513560000, 0.3054850000, 0.4060200000, 0.5942420000, 0.9991220000", \
                        "0.2844490000, 0.3069900000, 0.3530200000, 0.4392260000, 0.5884940000, 0.8370210000, 1.2796700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0524066000, 0.0609368000, 0.0806890000, 0.1259540000, 0.2287080000, 0.4654740000, 1.0109070000", \
                        "0.0523844000, 0.0609247000, 0.0806890000, 0.1259720000, 0.2287420000, 0.4654640000, 1.0109540000", \
                        "0.0522190000, 0.0608050000, 0.0806070000, 0.1259730000, 0.2287590000, 0.4653680000, 1.0109730000", \
                        "0.0547170000, 0.0626190000, 0.0811460000, 0.1257840000, 0.2287320000, 0.4655000000, 1.0109630000", \
                        "0.0732770000, 0.0810810000, 0.0985460000, 0.1374790000, 0.2325050000, 0.4654370000, 1.0109150000", \
                        "0.1140310000, 0.1234720000, 0.1426310000, 0.1843770000, 0.2726570000, 0.4817110000, 1.0108700000", \
                        "0.1975100000, 0.2096300000, 0.2356300000, 0.2872300000, 0.3865700000, 0.5886200000, 1.0585400000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0124311263, 0.0126792617, 0.0128902486, 0.0130383134, 0.0132102698, 0.0132402942, 0.0133211783", \
                        "0.0122973976, 0.0125526445, 0.0128061931, 0.0129892522, 0.0131049271, 0.0133037786, 0.0133991071", \
                        "0.0121185213, 0.0123521910, 0.0126060075, 0.0128487102, 0.0130297351, 0.0130270798, 0.0131394504", \
                        "0.0119534754, 0.0121222554, 0.0123277053, 0.0125769065, 0.0128376300, 0.0130299863, 0.0131907824", \
                        "0.0118367436, 0.0119391444, 0.0120983071, 0.0122369982, 0.0124837775, 0.0127891064, 0.0130219771", \
                        "0.0117695129, 0.0119075913, 0.0119350680, 0.0119400214, 0.0121081620, 0.0123256745, 0.0126178405", \
                        "0.0120160088, 0.0119792976, 0.0119400730, 0.0118921935, 0.0118502424, 0.0118765662, 0.0120123608");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0021942743, 0.0022534807, 0.0023210645, 0.0023493050, 0.0024714428, 0.0025261877, 0.0025397472", \
                        "0.0020386483, 0.0021134399, 0.0022331536, 0.0023792040, 0.0024561274, 0.0025184510, 0.0025536636", \
                        "0.0018224289, 0.0019093956, 0.0020621444, 0.0022723607, 0.0024743111, 0.0025632605, 0.0026385089", \
                        "0.0015957389, 0.0016524224, 0.0017919965, 0.0020124305, 0.0022908182, 0.0025217872, 0.0026713384", \
                        "0.0013978729, 0.0014265743, 0.0014926908, 0.0016417491, 0.0018816249, 0.0022044133, 0.0024601955", \
                        "0.0013519473, 0.0013701909, 0.0013835874, 0.0014194392, 0.0015394583, 0.0017848023, 0.0021000296", \
                        "0.0016392493, 0.0016174769, 0.0015518219, 0.0014558500, 0.0013802772, 0.0013870177, 0.0015517691");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0139411913, 0.0141292069, 0.0142811035, 0.0143832491, 0.0145138216, 0.0145788046, 0.0146972432", \
                        "0.0138329508, 0.0140287544, 0.0142105748, 0.0143305322, 0.0144220954, 0.0146102726, 0.0147406333", \
                        "0.0136849170, 0.0138782142, 0.0140776862, 0.0142520867, 0.0144042570, 0.0143857259, 0.0145265290", \
                        "0.0135343392, 0.0136868467, 0.0138688406, 0.0140811422, 0.0143092264, 0.0145078212, 0.0146931024", \
                        "0.0134713821, 0.0135609134, 0.0136714293, 0.0137966504, 0.0140685693, 0.0143713717, 0.0146203629", \
                        "0.0134520297, 0.0136069663, 0.0136688002, 0.0136883657, 0.0138657437, 0.0141136345, 0.0144189460", \
                        "0.0137615693, 0.0137426184, 0.0137343488, 0.0137313487, 0.0137389519, 0.0138175690, 0.0139908909");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0016179689, 0.0016813255, 0.0017574816, 0.0017866711, 0.0019346525, 0.0019931301, 0.0019947407", \
                        "0.0014457024, 0.0015407707, 0.0016601021, 0.0018304607, 0.0019368947, 0.0019930484, 0.0020289691", \
                        "0.0012160597, 0.0013131654, 0.0014784019, 0.0017098907, 0.0019222447, 0.0020557397, 0.0021341708", \
                        "0.0009853729, 0.0010609903, 0.0012082709, 0.0014595698, 0.0017855321, 0.0020631166, 0.0022239396", \
                        "0.0007807692, 0.0008444297, 0.0009251496, 0.0011253452, 0.0014147200, 0.0017798294, 0.0020694263", \
                        "0.0006499646, 0.0006898562, 0.0007482816, 0.0008551118, 0.0010740325, 0.0014186481, 0.0017949829", \
                        "0.0006977065, 0.0007036217, 0.0007082956, 0.0007327792, 0.0008136201, 0.0009937110, 0.0013098625");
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
                        "0.2938840000, 0.3106810000, 0.3465740000, 0.4240360000, 0.5966170000, 0.9896350000, 1.9795900000", \
                        "0.3953750000, 0.4128640000, 0.4497470000, 0.5288240000, 0.7118040000, 1.1468100000, 2.1436400000", \
                        "0.5388860000, 0.5757740000, 0.6614820000, 0.8178470000, 1.0800700000, 1.5269200000, 2.5227500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0766920000, 0.0953520000, 0.1389050000, 0.2413410000, 0.4812450000, 1.0369140000, 2.4781280000", \
                        "0.0767090000, 0.0953580000, 0.1389000000, 0.2413230000, 0.4812660000, 1.0368830000, 2.4781320000", \
                        "0.0767430000, 0.0954020000, 0.1389200000, 0.2413200000, 0.4812620000, 1.0369000000, 2.4781280000", \
                        "0.0769680000, 0.0956020000, 0.1390720000, 0.2413400000, 0.4812630000, 1.0368800000, 2.4781180000", \
                        "0.0786750000, 0.0968200000, 0.1399630000, 0.2416600000, 0.4813800000, 1.0368690000, 2.4781100000", \
                        "0.0852040000, 0.1030110000, 0.1449040000, 0.2457460000, 0.5466100000, 1.1263100000, 2.4781100000", \
                        "0.1027100000, 0.3214900000, 0.3800000000, 0.4857900000, 0.6757200000, 1.1607800000, 2.4781000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.2816810000, 0.2948240000, 0.3229620000, 0.3832000000, 0.5170720000, 0.8227280000, 1.5300000000", \
                        "0.2861450000, 0.2993000000, 0.3274760000, 0.3878090000, 0.5212730000, 0.8249220000, 1.5322300000", \
                        "0.2981500000, 0.3113200000, 0.3395420000, 0.3999510000, 0.5335730000, 0.8395490000, 1.5467800000", \
                        "0.3296880000, 0.3428940000, 0.3712240000, 0.4318280000, 0.5655990000, 0.8718400000, 1.5789500000", \
                        "0.4074450000, 0.4210920000, 0.4498040000, 0.5110310000, 0.6453030000, 0.9517300000, 1.6585900000", \
                        "0.5865000000, 0.6006230000, 0.6305890000, 0.6930800000, 0.8285470000, 1.1354300000, 1.8421300000", \
                        "0.9076760000, 0.9243840000, 0.9585110000, 1.0264100000, 1.1667300000, 1.4758800000, 2.1823300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0890300000, 0.1043120000, 0.1381460000, 0.2140530000, 0.3897240000, 0.8010000000, 1.7523340000", \
                        "0.0890460000, 0.1043310000, 0.1381700000, 0.2140670000, 0.3897370000, 0.8009690000, 1.7523470000", \
                        "0.0891000000, 0.1043620000, 0.1382010000, 0.2140760000, 0.3897230000, 0.8009640000, 1.7523520000", \
                        "0.0892720000, 0.1045850000, 0.1382740000, 0.2140920000, 0.3898070000, 0.8009940000, 1.7523120000", \
                        "0.0903280000, 0.1054360000, 0.1390370000, 0.2141230000, 0.3898470000, 0.8009930000, 1.7523500000", \
                        "0.0951000000, 0.1094500000, 0.1417000000, 0.2157000000, 0.3901800000, 0.8010300000, 1.7523500000", \
                        "0.1028700000, 0.1177900000, 0.1503300000, 0.2225700000, 0.3947100000, 0.8016900000, 1.7524100000");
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
                        "0.2919740000, 0.3089220000, 0.3450590000, 0.4228590000, 0.5959800000, 1.0052500000, 2.0014100000", \
                        "0.3914980000, 0.4091450000, 0.4461930000, 0.5250820000, 0.7168160000, 1.1519400000, 2.1485600000", \
                        "0.5603150000, 0.5952420000, 0.6648030000, 0.7962520000, 1.0363100000, 1.4875400000, 2.4857000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0768780000, 0.0955020000, 0.1389370000, 0.2412050000, 0.4809390000, 1.0364610000, 2.4781170000", \
                        "0.0769170000, 0.0955510000, 0.1389940000, 0.2413080000, 0.4811800000, 1.0368380000, 2.4781340000", \
                        "0.0769630000, 0.0955920000, 0.1390260000, 0.2413410000, 0.4812530000, 1.0368920000, 2.4781310000", \
                        "0.0769880000, 0.0957520000, 0.1390960000, 0.2414040000, 0.4812890000, 1.1263650000, 2.4781180000", \
                        "0.0783110000, 0.0963660000, 0.1398040000, 0.2416480000, 0.4813890000, 1.1263530000, 2.4781200000", \
                        "0.0838900000, 0.1023140000, 0.1441920000, 0.2443290000, 0.5450200000, 1.1263600000, 2.4781300000", \
                        "0.2394000000, 0.2626500000, 0.3120400000, 0.4142700000, 0.6279400000, 1.1534700000, 2.4781100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.2633430000, 0.2788520000, 0.3103950000, 0.3737440000, 0.5070950000, 0.8052560000, 1.4900100000", \
                        "0.2688830000, 0.2843960000, 0.3159610000, 0.3793890000, 0.5127160000, 0.8088520000, 1.4935700000", \
                        "0.2828650000, 0.2983710000, 0.3299430000, 0.3934250000, 0.5268890000, 0.8251030000, 1.5098100000", \
                        "0.3167140000, 0.3321780000, 0.3637040000, 0.4271910000, 0.5607730000, 0.8595640000, 1.5442800000", \
                        "0.3973970000, 0.4127730000, 0.4441870000, 0.5076170000, 0.6413510000, 0.9404410000, 1.6252400000", \
                        "0.5835070000, 0.5989740000, 0.6304050000, 0.6939180000, 0.8278640000, 1.1272400000, 1.8122700000", \
                        "0.9291300000, 0.9470440000, 0.9822370000, 1.0498700000, 1.1865200000, 1.4865200000, 2.1714300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0726890000, 0.0866350000, 0.1179530000, 0.1895020000, 0.3573940000, 0.7528470000, 1.6692510000", \
                        "0.0727010000, 0.0866500000, 0.1179680000, 0.1895010000, 0.3574150000, 0.7528750000, 1.6692750000", \
                        "0.0727380000, 0.0866880000, 0.1179780000, 0.1895410000, 0.3574470000, 0.7528780000, 1.6692650000", \
                        "0.0729160000, 0.0868540000, 0.1181070000, 0.1895750000, 0.3575060000, 0.7528100000, 1.6692590000", \
                        "0.0737270000, 0.0878030000, 0.1187160000, 0.1900870000, 0.3574570000, 0.7528430000, 1.6692300000", \
                        "0.0765400000, 0.0899300000, 0.1197300000, 0.1906300000, 0.3577200000, 0.7527900000, 1.6692600000", \
                        "0.0954600000, 0.1085800000, 0.1370500000, 0.2033300000, 0.3647600000, 0.7548900000, 1.6693700000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0146833758, 0.0147008557, 0.0147114838, 0.0147057503, 0.0145469805, 0.0141001647, 0.0129330090", \
                        "0.0145852076, 0.0146147203, 0.0146519024, 0.0146483816, 0.0145385688, 0.0141603200, 0.0129968409", \
                        "0.0144692540, 0.0145098064, 0.0145654553, 0.0145998263, 0.0145059115, 0.0140866610, 0.0129296820", \
                        "0.0143743196, 0.0144101944, 0.0144715401, 0.0145339567, 0.0144878619, 0.0141132786, 0.0129769735", \
                        "0.0143368323, 0.0143597845, 0.0144070249, 0.0144736075, 0.0144690671, 0.0141435982, 0.0130495932", \
                        "0.0143920078, 0.0143804274, 0.0144036175, 0.0144473497, 0.0144637323, 0.0142121048, 0.0131958401", \
                        "0.0145929185, 0.0145690146, 0.0145612353, 0.0145670086, 0.0145583076, 0.0143880053, 0.0135152239");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0047854387, -0.0047313007, -0.0046646661, -0.0045943282, -0.0044247245, -0.0042799565, -0.0041813835", \
                        "-0.0048570663, -0.0047783716, -0.0046813827, -0.0045693957, -0.0044921786, -0.0043357531, -0.0042265914", \
                        "-0.0050006645, -0.0049011723, -0.0047545492, -0.0045915075, -0.0044501551, -0.0044293041, -0.0043114285", \
                        "-0.0051924956, -0.0050917976, -0.0049197274, -0.0047000094, -0.0044919609, -0.0043302653, -0.0041900986", \
                        "-0.0053795622, -0.0052989509, -0.0051441366, -0.0049034168, -0.0046287890, -0.0043919509, -0.0042122821", \
                        "-0.0055495036, -0.0054719544, -0.0053469834, -0.0051331216, -0.0048390597, -0.0045251401, -0.0042818932", \
                        "-0.0056459205, -0.0055827208, -0.0054779323, -0.0053094140, -0.0050603084, -0.0047400646, -0.0044211629");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0021942743, 0.0022737379, 0.0023601475, 0.0023410274, 0.0022274383, 0.0017638808, 0.0007883792", \
                        "0.0020386483, 0.0021074246, 0.0021992321, 0.0022037630, 0.0020504030, 0.0014339975, 0.0004628411", \
                        "0.0018224289, 0.0018964991, 0.0019948873, 0.0020211721, 0.0018284346, 0.0012791780, 0.0003027178", \
                        "0.0015957389, 0.0016472685, 0.0017303960, 0.0017852997, 0.0016684576, 0.0012337670, 0.0002650898", \
                        "0.0013978729, 0.0014441973, 0.0015214189, 0.0016107366, 0.0016055692, 0.0012689411, 0.0003363340", \
                        "0.0013519473, 0.0014029676, 0.0014776870, 0.0015727605, 0.0016535709, 0.0014663614, 0.0006385170", \
                        "0.0016392493, 0.0016761324, 0.0017300021, 0.0018167651, 0.0019509022, 0.0019842452, 0.0014563177");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0124311263, 0.0125343429, 0.0125564324, 0.0124393338, 0.0122926753, 0.0118969497, 0.0118044338", \
                        "0.0122973976, 0.0123913703, 0.0124157122, 0.0122788507, 0.0120451217, 0.0117271259, 0.0116298359", \
                        "0.0121185213, 0.0121958458, 0.0122063548, 0.0120762172, 0.0118240722, 0.0114837420, 0.0113914554", \
                        "0.0119534754, 0.0120020506, 0.0119979621, 0.0118734022, 0.0116695702, 0.0114975373, 0.0113925298", \
                        "0.0118367436, 0.0118698016, 0.0118743693, 0.0117908925, 0.0116819533, 0.0114999955, 0.0113756505", \
                        "0.0117695129, 0.0117693931, 0.0118499879, 0.0118521278, 0.0117782832, 0.0116383414, 0.0114988396", \
                        "0.0120160088, 0.0120242434, 0.0120708135, 0.0121323084, 0.0121515283, 0.0120919642, 0.0119751512");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0153508304, 0.0153608670, 0.0153668846, 0.0153462155, 0.0152002694, 0.0147579564, 0.0135874399", \
                        "0.0153008710, 0.0153183948, 0.0153466243, 0.0153196030, 0.0152167418, 0.0148208363, 0.0136484527", \
                        "0.0152465288, 0.0152687981, 0.0153005165, 0.0152973440, 0.0151824668, 0.0147842851, 0.0136149405", \
                        "0.0151887788, 0.0152107582, 0.0152502687, 0.0152691360, 0.0151782887, 0.0147594782, 0.0136006750", \
                        "0.0151612174, 0.0151806369, 0.0152146941, 0.0152521886, 0.0151950144, 0.0148224302, 0.0136962004", \
                        "0.0151636116, 0.0151627534, 0.0151885600, 0.0152295053, 0.0152266789, 0.0149366152, 0.0138931910", \
                        "0.0151700437, 0.0151702878, 0.0151915824, 0.0152337757, 0.0152686378, 0.0151305347, 0.0142684998");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0048490188, -0.0048317192, -0.0048109748, -0.0048111299, -0.0046435959, -0.0045650885, -0.0045138912", \
                        "-0.0049163175, -0.0048974738, -0.0048778128, -0.0048135970, -0.0047821179, -0.0047192131, -0.0046660359", \
                        "-0.0050152622, -0.0049857007, -0.0049421365, -0.0048762426, -0.0048086267, -0.0048083118, -0.0047518282", \
                        "-0.0051247846, -0.0050890026, -0.0050336089, -0.0049522628, -0.0048666023, -0.0047966511, -0.0047309274", \
                        "-0.0052425490, -0.0052138151, -0.0051468314, -0.0050561936, -0.0049469728, -0.0048448610, -0.0047640764", \
                        "-0.0053161940, -0.0052888500, -0.0052430383, -0.0051653286, -0.0050439041, -0.0049065263, -0.0048036246", \
                        "-0.0053094481, -0.0052929461, -0.0052679249, -0.0052192066, -0.0051245064, -0.0049942877, -0.0048585008");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0016179689, 0.0016912115, 0.0017909525, 0.0018494984, 0.0018667079, 0.0014889127, 0.0005552352", \
                        "0.0014457024, 0.0015197211, 0.0016195191, 0.0017115317, 0.0016960241, 0.0011541448, 0.0002290143", \
                        "0.0012160597, 0.0012849764, 0.0013835343, 0.0014743483, 0.0013661260, 0.0010139300, 0.0000900391", \
                        "0.0009853729, 0.0010508401, 0.0011479330, 0.0012326514, 0.0012047159, 0.0008875769, -0.0000291955", \
                        "0.0007807692, 0.0008497206, 0.0009310489, 0.0010567024, 0.0010388057, 0.0007509450, -0.0001347968", \
                        "0.0006499646, 0.0006970077, 0.0007864603, 0.0009034607, 0.0009997706, 0.0008403573, 0.0000432679", \
                        "0.0006977065, 0.0007325173, 0.0008007070, 0.0009097394, 0.0010565117, 0.0010978064, 0.0005888632");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0139411913, 0.0141508756, 0.0143898589, 0.0146038405, 0.0148059181, 0.0148405729, 0.0149736497", \
                        "0.0138329508, 0.0140379767, 0.0142812784, 0.0144724142, 0.0146280082, 0.0147014851, 0.0148314348", \
                        "0.0136849170, 0.0138783810, 0.0141083849, 0.0143096486, 0.0144462103, 0.0143661353, 0.0144941711", \
                        "0.0135343392, 0.0136960769, 0.0138997812, 0.0140990771, 0.0142562165, 0.0143816647, 0.0145098878", \
                        "0.0134713821, 0.0135760586, 0.0137675756, 0.0139744787, 0.0141919868, 0.0143618932, 0.0144969831", \
                        "0.0134520297, 0.0135272814, 0.0137000842, 0.0138860133, 0.0141034055, 0.0142978457, 0.0144603500", \
                        "0.0137615693, 0.0138055851, 0.0139018469, 0.0140689599, 0.0142824811, 0.0145027412, 0.0146841476");
                }
            }
        }
    }
}
