/* sky130_fd_sc_hd__ha_1__tt_025C_1v80, written by python -m itty_carry.kitchar from build/kitchar/tt/sky130_fd_sc_hd__ha_1.json */
library ("sky130_fd_sc_hd__ha_1__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__ha_1") {
        area : 12.5120000000;
        cell_leakage_power : 0.0283122000;
        leakage_power () {
            when : "!A&!B";
            value : 0.0258226200;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0321843600;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0279700200;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0272718000;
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
            capacitance : 0.0033834194;
            rise_capacitance : 0.0033881944;
            fall_capacitance : 0.0033786444;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0030725583;
            rise_capacitance : 0.0030741111;
            fall_capacitance : 0.0030710056;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B)";
            max_capacitance : 0.0741677000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1068350000, 0.1138890000, 0.1282220000, 0.1572810000, 0.2185810000, 0.3553780000, 0.6645670000", \
                        "0.1111360000, 0.1181950000, 0.1325590000, 0.1616910000, 0.2229280000, 0.3592860000, 0.6684430000", \
                        "0.1200100000, 0.1270700000, 0.1414290000, 0.1705470000, 0.2320640000, 0.3688270000, 0.6784460000", \
                        "0.1397990000, 0.1468390000, 0.1611460000, 0.1901840000, 0.2516300000, 0.3883830000, 0.6975670000", \
                        "0.1769100000, 0.1843400000, 0.1993060000, 0.2289370000, 0.2907250000, 0.4273440000, 0.7368180000", \
                        "0.2284690000, 0.2369540000, 0.2534340000, 0.2845430000, 0.3472420000, 0.4846710000, 0.7945330000", \
                        "0.2770520000, 0.2877440000, 0.3079640000, 0.3434990000, 0.4090100000, 0.5469200000, 0.8569440000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0307290000, 0.0373940000, 0.0523290000, 0.0867220000, 0.1680860000, 0.3574230000, 0.7953810000", \
                        "0.0307490000, 0.0374170000, 0.0523340000, 0.0866990000, 0.1680920000, 0.3574440000, 0.7953620000", \
                        "0.0308260000, 0.0374340000, 0.0523990000, 0.0867290000, 0.1680450000, 0.3573970000, 0.7952970000", \
                        "0.0311320000, 0.0377940000, 0.0526980000, 0.0870710000, 0.1682400000, 0.3573620000, 0.7953280000", \
                        "0.0359320000, 0.0427500000, 0.0563510000, 0.0896760000, 0.1691390000, 0.3574510000, 0.7953770000", \
                        "0.0427840000, 0.0501070000, 0.0637700000, 0.0942760000, 0.1722640000, 0.3594490000, 0.7960200000", \
                        "0.0585400000, 0.0636800000, 0.0781600000, 0.1065300000, 0.1796900000, 0.3617600000, 0.7976200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1596730000, 0.1660880000, 0.1781130000, 0.1993010000, 0.2361080000, 0.3049040000, 0.4443290000", \
                        "0.1646430000, 0.1710590000, 0.1831020000, 0.2043610000, 0.2415280000, 0.3092370000, 0.4477200000", \
                        "0.1771660000, 0.1835810000, 0.1956250000, 0.2169100000, 0.2541880000, 0.3229880000, 0.4619140000", \
                        "0.2083310000, 0.2147320000, 0.2267080000, 0.2479850000, 0.2853970000, 0.3545430000, 0.4935450000", \
                        "0.2833340000, 0.2897810000, 0.3016820000, 0.3229880000, 0.3605570000, 0.4299290000, 0.5689950000", \
                        "0.4370170000, 0.4446330000, 0.4585190000, 0.4826280000, 0.5231080000, 0.5941800000, 0.7336390000", \
                        "0.6890290000, 0.6994700000, 0.7185780000, 0.7504560000, 0.8005330000, 0.8807700000, 1.0251000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0307390000, 0.0347000000, 0.0426510000, 0.0585870000, 0.0920780000, 0.1637470000, 0.3302100000", \
                        "0.0307490000, 0.0347200000, 0.0426760000, 0.0586720000, 0.0922230000, 0.1635780000, 0.3302870000", \
                        "0.0308030000, 0.0347720000, 0.0427500000, 0.0587370000, 0.0923390000, 0.1639690000, 0.3301640000", \
                        "0.0311740000, 0.0351460000, 0.0431420000, 0.0591550000, 0.0926320000, 0.1637170000, 0.3302660000", \
                        "0.0322960000, 0.0368760000, 0.0438830000, 0.0600870000, 0.0930640000, 0.1638700000, 0.3301920000", \
                        "0.0428950000, 0.0465650000, 0.0542710000, 0.0694600000, 0.1002400000, 0.1672200000, 0.3312200000", \
                        "0.0617500000, 0.0672400000, 0.0763800000, 0.0936500000, 0.1241200000, 0.1865600000, 0.3412300000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1016160000, 0.1086710000, 0.1230080000, 0.1520300000, 0.2133060000, 0.3501070000, 0.6593850000", \
                        "0.1059590000, 0.1130140000, 0.1273610000, 0.1564380000, 0.2177650000, 0.3540040000, 0.6634850000", \
                        "0.1162480000, 0.1233050000, 0.1376510000, 0.1667090000, 0.2281100000, 0.3646460000, 0.6738620000", \
                        "0.1406080000, 0.1476370000, 0.1619060000, 0.1908580000, 0.2521800000, 0.3888150000, 0.6981080000", \
                        "0.1841520000, 0.1917400000, 0.2067000000, 0.2364040000, 0.2981830000, 0.4347480000, 0.7442290000", \
                        "0.2378860000, 0.2467950000, 0.2636050000, 0.2950150000, 0.3575180000, 0.4951400000, 0.8050710000", \
                        "0.2833110000, 0.2953380000, 0.3168310000, 0.3536170000, 0.4192550000, 0.5566770000, 0.8667320000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0307300000, 0.0373870000, 0.0523380000, 0.0867360000, 0.1680150000, 0.3573090000, 0.7953640000", \
                        "0.0307290000, 0.0374050000, 0.0523300000, 0.0867200000, 0.1680410000, 0.3573950000, 0.7952980000", \
                        "0.0308090000, 0.0374640000, 0.0523770000, 0.0868270000, 0.1681520000, 0.3574390000, 0.7953410000", \
                        "0.0310690000, 0.0377890000, 0.0526520000, 0.0871090000, 0.1682600000, 0.3573440000, 0.7953260000", \
                        "0.0362580000, 0.0421960000, 0.0562220000, 0.0900950000, 0.1696960000, 0.3575590000, 0.7953270000", \
                        "0.0479410000, 0.0528760000, 0.0652290000, 0.0963060000, 0.1728520000, 0.3597680000, 0.7962300000", \
                        "0.0633200000, 0.0708100000, 0.0832800000, 0.1113300000, 0.1809000000, 0.3620800000, 0.7982900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1434390000, 0.1496660000, 0.1613850000, 0.1820690000, 0.2185540000, 0.2872360000, 0.4263360000", \
                        "0.1481760000, 0.1543980000, 0.1661270000, 0.1868820000, 0.2234220000, 0.2912550000, 0.4295290000", \
                        "0.1602470000, 0.1664700000, 0.1781810000, 0.1989610000, 0.2355850000, 0.3041550000, 0.4431000000", \
                        "0.1910250000, 0.1972160000, 0.2089110000, 0.2296560000, 0.2664090000, 0.3353310000, 0.4742850000", \
                        "0.2656280000, 0.2721200000, 0.2835590000, 0.3044150000, 0.3413670000, 0.4105000000, 0.5495070000", \
                        "0.4107820000, 0.4181300000, 0.4328040000, 0.4569250000, 0.4976060000, 0.5693680000, 0.7089170000", \
                        "0.6465390000, 0.6570670000, 0.6762410000, 0.7084710000, 0.7598000000, 0.8415220000, 0.9865410000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0292360000, 0.0331770000, 0.0410890000, 0.0570360000, 0.0907930000, 0.1630840000, 0.3299410000", \
                        "0.0292520000, 0.0331910000, 0.0410920000, 0.0570350000, 0.0909000000, 0.1632030000, 0.3300730000", \
                        "0.0293180000, 0.0332770000, 0.0412120000, 0.0572180000, 0.0910410000, 0.1634630000, 0.3299970000", \
                        "0.0296250000, 0.0335270000, 0.0415160000, 0.0577080000, 0.0913420000, 0.1633010000, 0.3300470000", \
                        "0.0316620000, 0.0349400000, 0.0427650000, 0.0588280000, 0.0920580000, 0.1634310000, 0.3299750000", \
                        "0.0420740000, 0.0461210000, 0.0555720000, 0.0699080000, 0.1004100000, 0.1683900000, 0.3313100000", \
                        "0.0612900000, 0.0676400000, 0.0773000000, 0.0954500000, 0.1273900000, 0.1894200000, 0.3425200000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0079504809, 0.0083833863, 0.0077964654, 0.0093449024, 0.0065018230, 0.0087239733, 0.0075407498", \
                        "0.0081614176, 0.0080422815, 0.0082418765, 0.0068599708, 0.0083567980, 0.0086177991, 0.0072455404", \
                        "0.0075624672, 0.0093791870, 0.0094879583, 0.0073062987, 0.0089981727, 0.0089015492, 0.0077087909", \
                        "0.0082731660, 0.0082902880, 0.0069288937, 0.0098057574, 0.0080929440, 0.0082228978, 0.0070542599", \
                        "0.0080600377, 0.0076209635, 0.0074755445, 0.0075484876, 0.0076714565, 0.0078107235, 0.0070195810", \
                        "0.0076236714, 0.0076247941, 0.0075987554, 0.0077835786, 0.0079073271, 0.0080737290, 0.0077558149", \
                        "0.0077546995, 0.0078190936, 0.0078909144, 0.0080481811, 0.0081458132, 0.0083284449, 0.0084424280");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0138521643, 0.0137766988, 0.0138521355, 0.0149253061, 0.0160371666, 0.0151069319, 0.0151311711", \
                        "0.0139637884, 0.0134108524, 0.0139963817, 0.0149638691, 0.0146401905, 0.0147257076, 0.0148535451", \
                        "0.0137700340, 0.0134127537, 0.0135839328, 0.0146488224, 0.0145269560, 0.0146791346, 0.0146843652", \
                        "0.0134275132, 0.0148981419, 0.0141232600, 0.0143177533, 0.0146967265, 0.0148728987, 0.0150618434", \
                        "0.0138532652, 0.0133424962, 0.0137028625, 0.0137679258, 0.0138842943, 0.0142157563, 0.0144757525", \
                        "0.0139521806, 0.0125042285, 0.0134088020, 0.0134075021, 0.0135858155, 0.0137706104, 0.0139101887", \
                        "0.0138342309, 0.0141425067, 0.0139670607, 0.0140466286, 0.0142304496, 0.0144276281, 0.0146985402");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0082382616, 0.0084762778, 0.0083732329, 0.0082040695, 0.0114087821, 0.0089004792, 0.0077907432", \
                        "0.0084309529, 0.0076141594, 0.0085112281, 0.0097429014, 0.0085947561, 0.0088258375, 0.0074944275", \
                        "0.0081006644, 0.0075169662, 0.0072176016, 0.0097340094, 0.0088899526, 0.0089040958, 0.0077033596", \
                        "0.0085280638, 0.0085149323, 0.0071287836, 0.0100485560, 0.0081961881, 0.0083715932, 0.0072662274", \
                        "0.0079596617, 0.0079697090, 0.0081467509, 0.0082269842, 0.0084074046, 0.0085114157, 0.0076150900", \
                        "0.0078911617, 0.0077966659, 0.0078612487, 0.0079630955, 0.0082351618, 0.0083579906, 0.0080281619", \
                        "0.0080973341, 0.0080631238, 0.0080972555, 0.0081797845, 0.0083230888, 0.0085143034, 0.0086545277");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0135547018, 0.0139050594, 0.0135758587, 0.0150829496, 0.0152101418, 0.0148011106, 0.0147251813", \
                        "0.0133054755, 0.0139211059, 0.0142551650, 0.0143128291, 0.0146211616, 0.0147150988, 0.0146756955", \
                        "0.0130689465, 0.0135692020, 0.0142841302, 0.0151193367, 0.0145208847, 0.0147926304, 0.0148450229", \
                        "0.0128242175, 0.0144235125, 0.0150449908, 0.0137711540, 0.0144212970, 0.0147696176, 0.0148068215", \
                        "0.0134293985, 0.0128727645, 0.0130613319, 0.0132549880, 0.0136680672, 0.0138804270, 0.0139935582", \
                        "0.0132593846, 0.0130893615, 0.0131234578, 0.0134430953, 0.0134509314, 0.0138025671, 0.0140105710", \
                        "0.0133353690, 0.0134627550, 0.0131872613, 0.0133427873, 0.0134946820, 0.0137594521, 0.0140534518");
                }
            }
        }
        pin ("SUM") {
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
                    values("0.2546480000, 0.2611540000, 0.2745050000, 0.3020720000, 0.3615150000, 0.4965720000, 0.8062890000", \
                        "0.2596240000, 0.2661320000, 0.2795040000, 0.3071250000, 0.3669280000, 0.5008880000, 0.8095440000", \
                        "0.2721580000, 0.2786710000, 0.2920500000, 0.3197220000, 0.3796410000, 0.5146870000, 0.8238390000", \
                        "0.3033010000, 0.3098280000, 0.3232320000, 0.3509080000, 0.4109700000, 0.5462370000, 0.8554330000", \
                        "0.3786230000, 0.3851020000, 0.3984770000, 0.4262640000, 0.4862130000, 0.6214720000, 0.9306750000", \
                        "0.5412800000, 0.5478130000, 0.5613700000, 0.5890560000, 0.6490470000, 0.7842140000, 1.0934600000", \
                        "0.8198450000, 0.8264190000, 0.8405730000, 0.8683700000, 0.9283260000, 1.0636800000, 1.3729900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0290550000, 0.0354330000, 0.0499770000, 0.0840800000, 0.1652000000, 0.3554530000, 0.7950470000", \
                        "0.0290700000, 0.0354570000, 0.0499870000, 0.0840640000, 0.1652200000, 0.3555220000, 0.7950050000", \
                        "0.0291780000, 0.0355010000, 0.0500590000, 0.0841620000, 0.1652080000, 0.3555150000, 0.7949670000", \
                        "0.0296140000, 0.0359690000, 0.0503550000, 0.0843020000, 0.1652650000, 0.3554610000, 0.7950020000", \
                        "0.0329520000, 0.0391200000, 0.0522600000, 0.0856770000, 0.1656240000, 0.3554340000, 0.7950580000", \
                        "0.0385870000, 0.0465720000, 0.0595580000, 0.0897920000, 0.1675530000, 0.3562160000, 0.7953520000", \
                        "0.0521700000, 0.0595900000, 0.0713900000, 0.0999300000, 0.1727000000, 0.3576800000, 0.7960900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.2515060000, 0.2591560000, 0.2732770000, 0.2976620000, 0.3381990000, 0.4109940000, 0.5548660000", \
                        "0.2559600000, 0.2636140000, 0.2777730000, 0.3021980000, 0.3435420000, 0.4150070000, 0.5582440000", \
                        "0.2676880000, 0.2753290000, 0.2894880000, 0.3139510000, 0.3552810000, 0.4286240000, 0.5712160000", \
                        "0.2939820000, 0.3016390000, 0.3157990000, 0.3402880000, 0.3817700000, 0.4551590000, 0.5983170000", \
                        "0.3531980000, 0.3610720000, 0.3750070000, 0.3995360000, 0.4411260000, 0.5144980000, 0.6576960000", \
                        "0.4824600000, 0.4907280000, 0.5055160000, 0.5308660000, 0.5731180000, 0.6470650000, 0.7905670000", \
                        "0.7168530000, 0.7261600000, 0.7435460000, 0.7730050000, 0.8203000000, 0.8998180000, 1.0473700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0412610000, 0.0454840000, 0.0537760000, 0.0699940000, 0.1028870000, 0.1742660000, 0.3392340000", \
                        "0.0412680000, 0.0454990000, 0.0537880000, 0.0700340000, 0.1030450000, 0.1741230000, 0.3391740000", \
                        "0.0413140000, 0.0455210000, 0.0538370000, 0.0701480000, 0.1029890000, 0.1738470000, 0.3392030000", \
                        "0.0415100000, 0.0456570000, 0.0541670000, 0.0703020000, 0.1031710000, 0.1742480000, 0.3390690000", \
                        "0.0418180000, 0.0472030000, 0.0549050000, 0.0718970000, 0.1040110000, 0.1739900000, 0.3390450000", \
                        "0.0462900000, 0.0516200000, 0.0589400000, 0.0743000000, 0.1064200000, 0.1752000000, 0.3397800000", \
                        "0.0592100000, 0.0622800000, 0.0716600000, 0.0878800000, 0.1193300000, 0.1874900000, 0.3474800000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.2454250000, 0.2519460000, 0.2653400000, 0.2929470000, 0.3528100000, 0.4881680000, 0.7975630000", \
                        "0.2501890000, 0.2567110000, 0.2701130000, 0.2978090000, 0.3576930000, 0.4921280000, 0.8007780000", \
                        "0.2622890000, 0.2688140000, 0.2822310000, 0.3099570000, 0.3699340000, 0.5050690000, 0.8143670000", \
                        "0.2930370000, 0.2995670000, 0.3129850000, 0.3407220000, 0.4007910000, 0.5361740000, 0.8455170000", \
                        "0.3675380000, 0.3741310000, 0.3876690000, 0.4154690000, 0.4753940000, 0.6106290000, 0.9199740000", \
                        "0.5238830000, 0.5308310000, 0.5440610000, 0.5717320000, 0.6317880000, 0.7671230000, 1.0765100000", \
                        "0.7865060000, 0.7937400000, 0.8075970000, 0.8355690000, 0.8956440000, 1.0312100000, 1.3408400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0290540000, 0.0354700000, 0.0500930000, 0.0842560000, 0.1654410000, 0.3555330000, 0.7950220000", \
                        "0.0290630000, 0.0354930000, 0.0501080000, 0.0842680000, 0.1654590000, 0.3556020000, 0.7950100000", \
                        "0.0291700000, 0.0355560000, 0.0501380000, 0.0842930000, 0.1654880000, 0.3557050000, 0.7950240000", \
                        "0.0295760000, 0.0358520000, 0.0504900000, 0.0844860000, 0.1656050000, 0.3556330000, 0.7950430000", \
                        "0.0330990000, 0.0387390000, 0.0528720000, 0.0853030000, 0.1658550000, 0.3556250000, 0.7950560000", \
                        "0.0411310000, 0.0474470000, 0.0595000000, 0.0899050000, 0.1677030000, 0.3563390000, 0.7951730000", \
                        "0.0553000000, 0.0615500000, 0.0742800000, 0.1011400000, 0.1737900000, 0.3578000000, 0.7961200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.2396090000, 0.2472640000, 0.2614020000, 0.2858380000, 0.3264880000, 0.3991450000, 0.5428820000", \
                        "0.2424400000, 0.2500960000, 0.2642560000, 0.2886700000, 0.3300390000, 0.4013770000, 0.5439390000", \
                        "0.2521570000, 0.2598070000, 0.2739480000, 0.2984020000, 0.3397370000, 0.4127260000, 0.5556930000", \
                        "0.2794390000, 0.2870500000, 0.3012000000, 0.3256480000, 0.3670700000, 0.4403030000, 0.5834930000", \
                        "0.3476090000, 0.3551820000, 0.3695340000, 0.3938320000, 0.4353720000, 0.5087880000, 0.6519880000", \
                        "0.5038090000, 0.5119620000, 0.5269680000, 0.5520830000, 0.5940930000, 0.6678690000, 0.8113120000", \
                        "0.7718890000, 0.7822180000, 0.8012750000, 0.8326340000, 0.8808510000, 0.9599110000, 1.1069500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0412600000, 0.0454840000, 0.0537850000, 0.0699910000, 0.1029360000, 0.1739000000, 0.3389750000", \
                        "0.0412690000, 0.0454930000, 0.0537900000, 0.0700620000, 0.1029510000, 0.1739070000, 0.3392350000", \
                        "0.0412880000, 0.0455320000, 0.0538740000, 0.0701220000, 0.1031630000, 0.1741900000, 0.3390470000", \
                        "0.0414600000, 0.0456680000, 0.0541730000, 0.0704930000, 0.1031650000, 0.1739790000, 0.3392260000", \
                        "0.0427340000, 0.0461720000, 0.0551400000, 0.0717500000, 0.1038380000, 0.1742720000, 0.3391710000", \
                        "0.0477000000, 0.0518100000, 0.0589900000, 0.0748300000, 0.1062600000, 0.1750200000, 0.3396800000", \
                        "0.0668500000, 0.0715000000, 0.0800600000, 0.0947800000, 0.1233000000, 0.1883400000, 0.3480800000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0066481223, 0.0067174946, 0.0069180321, 0.0066937109, 0.0074563946, 0.0072203291, 0.0061420387", \
                        "0.0065424754, 0.0065852866, 0.0066475702, 0.0068356254, 0.0071931459, 0.0072897967, 0.0060854480", \
                        "0.0064755911, 0.0066404690, 0.0066972288, 0.0069657605, 0.0071947460, 0.0071654022, 0.0059788204", \
                        "0.0063746041, 0.0063632172, 0.0067062119, 0.0069696603, 0.0070101864, 0.0069784099, 0.0059150175", \
                        "0.0063402839, 0.0064432779, 0.0066393132, 0.0066890817, 0.0068210016, 0.0069968949, 0.0062120129", \
                        "0.0063142678, 0.0063979171, 0.0065285946, 0.0065976051, 0.0067640053, 0.0069345503, 0.0066501281", \
                        "0.0066375582, 0.0066655364, 0.0066247561, 0.0067313917, 0.0068461021, 0.0070373852, 0.0071894243");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0141383684, 0.0144232320, 0.0148600492, 0.0151662741, 0.0181876279, 0.0163281062, 0.0164525411", \
                        "0.0140298470, 0.0143718277, 0.0148687510, 0.0153586553, 0.0159844287, 0.0161853118, 0.0163571531", \
                        "0.0141487275, 0.0143571288, 0.0149747804, 0.0155411906, 0.0157842225, 0.0161255861, 0.0162588438", \
                        "0.0143393847, 0.0144905293, 0.0148372739, 0.0151171127, 0.0157063568, 0.0159790142, 0.0161990491", \
                        "0.0148716327, 0.0148219251, 0.0150986458, 0.0153496297, 0.0156448426, 0.0159107164, 0.0161172255", \
                        "0.0152420103, 0.0151922366, 0.0151793715, 0.0150882579, 0.0157619767, 0.0158333321, 0.0160567563", \
                        "0.0155360867, 0.0154633269, 0.0154039947, 0.0154792043, 0.0156130743, 0.0158369713, 0.0160784146");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0138521643, 0.0138900209, 0.0139246308, 0.0145619282, 0.0160659512, 0.0143899320, 0.0124230270", \
                        "0.0139637884, 0.0139855891, 0.0137932363, 0.0147811982, 0.0142933064, 0.0139568056, 0.0121562765", \
                        "0.0137700340, 0.0138556548, 0.0141096367, 0.0138733177, 0.0142933657, 0.0139320458, 0.0121196772", \
                        "0.0134275132, 0.0143117058, 0.0137739724, 0.0139755865, 0.0144325469, 0.0143778913, 0.0127166385", \
                        "0.0138532652, 0.0132867556, 0.0135426979, 0.0137362434, 0.0140929772, 0.0139786567, 0.0124965819", \
                        "0.0139521806, 0.0128202848, 0.0131491514, 0.0133027343, 0.0134809388, 0.0136563998, 0.0125971345", \
                        "0.0138342309, 0.0140542345, 0.0141801790, 0.0142629904, 0.0144590807, 0.0146811893, 0.0144539918");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0079504809, 0.0084596143, 0.0088547373, 0.0086593323, 0.0078476838, 0.0087738786, 0.0089444404", \
                        "0.0081614176, 0.0072284592, 0.0086005667, 0.0077725254, 0.0084234770, 0.0085645321, 0.0086179406", \
                        "0.0075624672, 0.0081236931, 0.0080372156, 0.0083512166, 0.0089444065, 0.0088972020, 0.0090271146", \
                        "0.0082731660, 0.0084725732, 0.0087485556, 0.0072578881, 0.0081095333, 0.0080783092, 0.0081281803", \
                        "0.0080600377, 0.0074983028, 0.0076419665, 0.0078126679, 0.0080359043, 0.0081562269, 0.0082398588", \
                        "0.0076236714, 0.0077709958, 0.0079667119, 0.0080779587, 0.0082732590, 0.0084068066, 0.0084859923", \
                        "0.0077546995, 0.0076645700, 0.0079001896, 0.0080468280, 0.0082902858, 0.0084775760, 0.0085887319");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0060946284, 0.0062172986, 0.0063992151, 0.0061950754, 0.0067944585, 0.0067923398, 0.0056743385", \
                        "0.0060561753, 0.0061581662, 0.0062905553, 0.0062115010, 0.0067178998, 0.0068905589, 0.0056612808", \
                        "0.0060827508, 0.0062363990, 0.0062019703, 0.0064297303, 0.0067537434, 0.0066763044, 0.0055011951", \
                        "0.0060765443, 0.0059952922, 0.0060806835, 0.0063118040, 0.0064344182, 0.0063366191, 0.0053183247", \
                        "0.0057297681, 0.0058102282, 0.0059730454, 0.0060661633, 0.0062461324, 0.0063697177, 0.0056087024", \
                        "0.0056412421, 0.0056044223, 0.0057740902, 0.0058309135, 0.0060453591, 0.0062247279, 0.0059633477", \
                        "0.0058313991, 0.0058657430, 0.0059118597, 0.0059691451, 0.0061053237, 0.0063156709, 0.0064894323");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0140044919, 0.0142564062, 0.0147234840, 0.0159543004, 0.0160925613, 0.0159376077, 0.0160970804", \
                        "0.0140297279, 0.0144239776, 0.0148986398, 0.0153568920, 0.0156057113, 0.0158135787, 0.0159851085", \
                        "0.0141946556, 0.0142615341, 0.0146470227, 0.0152122422, 0.0154072631, 0.0157446181, 0.0158765204", \
                        "0.0140584075, 0.0141808957, 0.0144159244, 0.0146743993, 0.0152931285, 0.0155528982, 0.0157479285", \
                        "0.0149734837, 0.0144927655, 0.0146497414, 0.0149416846, 0.0152263257, 0.0154686436, 0.0156754022", \
                        "0.0147957817, 0.0149136885, 0.0144245480, 0.0154622630, 0.0149509960, 0.0154555477, 0.0157027142", \
                        "0.0156005392, 0.0155091335, 0.0154463891, 0.0154376638, 0.0155488205, 0.0157360934, 0.0159956259");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0135547018, 0.0136373093, 0.0134692234, 0.0148370035, 0.0147580689, 0.0138186834, 0.0119683614", \
                        "0.0133054755, 0.0136931029, 0.0146382660, 0.0136345663, 0.0142136082, 0.0138973959, 0.0121105140", \
                        "0.0130689465, 0.0132174038, 0.0136881672, 0.0146195751, 0.0142469714, 0.0139805213, 0.0122760695", \
                        "0.0128242175, 0.0138801717, 0.0131963136, 0.0150129623, 0.0142924164, 0.0141485905, 0.0124951495", \
                        "0.0134293985, 0.0129741930, 0.0130109557, 0.0132720117, 0.0134529464, 0.0133506660, 0.0118718581", \
                        "0.0132593846, 0.0130499657, 0.0131435168, 0.0133411924, 0.0133892670, 0.0134866386, 0.0124783354", \
                        "0.0133353690, 0.0134736556, 0.0134837452, 0.0136178570, 0.0137814690, 0.0140012898, 0.0138206210");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0082382616, 0.0084136261, 0.0085506798, 0.0075822400, 0.0093832514, 0.0088640834, 0.0091450284", \
                        "0.0084309529, 0.0088243180, 0.0088418043, 0.0088073679, 0.0086510865, 0.0087201962, 0.0088373103", \
                        "0.0081006644, 0.0083551421, 0.0086187548, 0.0097432240, 0.0088373605, 0.0090365441, 0.0090951672", \
                        "0.0085280638, 0.0085721715, 0.0088288421, 0.0073360770, 0.0082499601, 0.0082552362, 0.0083563794", \
                        "0.0079596617, 0.0078303973, 0.0081988947, 0.0083386158, 0.0085462049, 0.0087051321, 0.0087869747", \
                        "0.0078911617, 0.0081162060, 0.0081916759, 0.0084062172, 0.0084554647, 0.0085863504, 0.0086762150", \
                        "0.0080973341, 0.0082262574, 0.0083656606, 0.0086067389, 0.0087887449, 0.0089570276, 0.0090527195");
                }
            }
        }
    }
}
