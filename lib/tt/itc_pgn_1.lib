/* itc_pgn_1__tt_025C_1v80, written by python -m itty_carry.liberty from build/char/tt/itc_pgn_1.json */
library ("itc_pgn_1__tt_025C_1v80") {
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
    cell ("itc_pgn_1") {
        area : 18.7680000000;
        cell_leakage_power : 0.0270313830;
        leakage_power () {
            when : "!A&!B";
            value : 0.0172591920;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0207007200;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0285008400;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0416647800;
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
            capacitance : 0.0072335278;
            rise_capacitance : 0.0072378889;
            fall_capacitance : 0.0072291667;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0077992500;
            rise_capacitance : 0.0078155556;
            fall_capacitance : 0.0077829444;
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
                    values("0.0262150000, 0.0292764000, 0.0360554000, 0.0510839000, 0.0850109000, 0.1629790000, 0.3399410000", \
                        "0.0316424000, 0.0347183000, 0.0416011000, 0.0568849000, 0.0909839000, 0.1678890000, 0.3449670000", \
                        "0.0453328000, 0.0483599000, 0.0550840000, 0.0704077000, 0.1048150000, 0.1825210000, 0.3596000000", \
                        "0.0692349000, 0.0741757000, 0.0840545000, 0.1022210000, 0.1365650000, 0.2146930000, 0.3919500000", \
                        "0.1073870000, 0.1152840000, 0.1311260000, 0.1596230000, 0.2076080000, 0.2883180000, 0.4656440000", \
                        "0.1688230000, 0.1810130000, 0.2059740000, 0.2518740000, 0.3285050000, 0.4478540000, 0.6358560000", \
                        "0.2707240000, 0.2894420000, 0.3276260000, 0.3993310000, 0.5217030000, 0.7132730000, 0.9981580000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0216633000, 0.0258121000, 0.0354163000, 0.0574470000, 0.1076741000, 0.2205906000, 0.4784940000", \
                        "0.0217658000, 0.0259407000, 0.0355638000, 0.0576209000, 0.1078003000, 0.2206380000, 0.4785800000", \
                        "0.0254223000, 0.0286948000, 0.0368380000, 0.0576160000, 0.1078840000, 0.2206020000, 0.4784420000", \
                        "0.0406420000, 0.0440260000, 0.0504370000, 0.0658320000, 0.1098420000, 0.2206170000, 0.4785290000", \
                        "0.0676370000, 0.0726280000, 0.0820710000, 0.1006110000, 0.1351700000, 0.2277780000, 0.4784940000", \
                        "0.1129160000, 0.1204660000, 0.1349400000, 0.1627130000, 0.2097660000, 0.2910310000, 0.4988640000", \
                        "0.1887800000, 0.2005500000, 0.2246400000, 0.2691600000, 0.3433900000, 0.4595900000, 0.6510900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0350179000, 0.0393271000, 0.0488828000, 0.0700997000, 0.1180080000, 0.2273790000, 0.4779360000", \
                        "0.0382769000, 0.0426445000, 0.0523841000, 0.0739674000, 0.1223220000, 0.2313840000, 0.4820880000", \
                        "0.0479098000, 0.0520881000, 0.0616997000, 0.0834225000, 0.1322890000, 0.2416400000, 0.4924970000", \
                        "0.0654087000, 0.0714765000, 0.0837263000, 0.1070070000, 0.1556880000, 0.2656540000, 0.5168890000", \
                        "0.0862321000, 0.0953256000, 0.1138280000, 0.1489000000, 0.2103430000, 0.3213500000, 0.5727540000", \
                        "0.1041090000, 0.1177750000, 0.1459390000, 0.1994120000, 0.2924590000, 0.4446560000, 0.7027970000", \
                        "0.1034800000, 0.1235950000, 0.1651910000, 0.2451100000, 0.3860360000, 0.6180320000, 0.9825180000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0306851000, 0.0361162000, 0.0487320000, 0.0776577000, 0.1429856000, 0.2925580000, 0.6366980000", \
                        "0.0305294000, 0.0360133000, 0.0486666000, 0.0776505000, 0.1430263000, 0.2926350000, 0.6367240000", \
                        "0.0323114000, 0.0370174000, 0.0487030000, 0.0774730000, 0.1430080000, 0.2926870000, 0.6367330000", \
                        "0.0463200000, 0.0512300000, 0.0605400000, 0.0837570000, 0.1435910000, 0.2925070000, 0.6366480000", \
                        "0.0729210000, 0.0790990000, 0.0922750000, 0.1179600000, 0.1673590000, 0.2970230000, 0.6367430000", \
                        "0.1172110000, 0.1261170000, 0.1451160000, 0.1807810000, 0.2447370000, 0.3612510000, 0.6524860000", \
                        "0.1905800000, 0.2048400000, 0.2335600000, 0.2878500000, 0.3819500000, 0.5381200000, 0.8102000000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0344679000, 0.0376548000, 0.0447264000, 0.0603466000, 0.0953767000, 0.1755650000, 0.3588400000", \
                        "0.0398159000, 0.0430528000, 0.0502481000, 0.0661114000, 0.1013050000, 0.1804680000, 0.3637230000", \
                        "0.0532014000, 0.0563930000, 0.0635799000, 0.0795720000, 0.1151170000, 0.1951130000, 0.3784880000", \
                        "0.0820068000, 0.0861964000, 0.0948614000, 0.1113130000, 0.1468140000, 0.2273760000, 0.4108580000", \
                        "0.1284320000, 0.1346380000, 0.1483580000, 0.1738990000, 0.2192970000, 0.3009320000, 0.4844770000", \
                        "0.2020640000, 0.2125560000, 0.2339910000, 0.2751070000, 0.3468760000, 0.4633580000, 0.6544560000", \
                        "0.3232330000, 0.3390170000, 0.3721090000, 0.4364270000, 0.5510360000, 0.7371740000, 1.0215600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0301408000, 0.0342774000, 0.0438521000, 0.0659520000, 0.1168576000, 0.2330110000, 0.4988290000", \
                        "0.0301357000, 0.0343307000, 0.0439465000, 0.0660514000, 0.1168354000, 0.2328540000, 0.4987610000", \
                        "0.0310350000, 0.0348660000, 0.0438820000, 0.0659810000, 0.1169420000, 0.2330650000, 0.4988310000", \
                        "0.0444240000, 0.0471480000, 0.0538940000, 0.0715610000, 0.1176280000, 0.2329590000, 0.4987610000", \
                        "0.0709730000, 0.0760790000, 0.0855170000, 0.1038810000, 0.1393710000, 0.2385170000, 0.4987690000", \
                        "0.1174830000, 0.1254740000, 0.1390320000, 0.1666650000, 0.2137880000, 0.2979550000, 0.5162630000", \
                        "0.1947000000, 0.2062500000, 0.2301700000, 0.2744500000, 0.3490200000, 0.4673300000, 0.6640500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0454975000, 0.0499099000, 0.0596359000, 0.0811116000, 0.1291460000, 0.2385740000, 0.4891530000", \
                        "0.0488189000, 0.0533193000, 0.0632677000, 0.0851248000, 0.1335770000, 0.2422230000, 0.4929260000", \
                        "0.0568774000, 0.0613273000, 0.0712693000, 0.0934165000, 0.1425840000, 0.2524420000, 0.5033900000", \
                        "0.0724554000, 0.0777811000, 0.0891586000, 0.1123900000, 0.1617910000, 0.2721560000, 0.5235950000", \
                        "0.0942357000, 0.1018590000, 0.1175530000, 0.1478290000, 0.2051080000, 0.3176840000, 0.5699760000", \
                        "0.1146570000, 0.1264390000, 0.1509150000, 0.1971610000, 0.2779580000, 0.4159400000, 0.6766710000", \
                        "0.1148040000, 0.1333670000, 0.1714830000, 0.2438810000, 0.3693470000, 0.5725390000, 0.9009720000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0313389000, 0.0367636000, 0.0493517000, 0.0781062000, 0.1430962000, 0.2926790000, 0.6367390000", \
                        "0.0312997000, 0.0367359000, 0.0493239000, 0.0781221000, 0.1431650000, 0.2925980000, 0.6366820000", \
                        "0.0314700000, 0.0366730000, 0.0492240000, 0.0780440000, 0.1432150000, 0.2924700000, 0.6366920000", \
                        "0.0402320000, 0.0450840000, 0.0554430000, 0.0811640000, 0.1433830000, 0.2925070000, 0.6366290000", \
                        "0.0611750000, 0.0663140000, 0.0780840000, 0.1025510000, 0.1571730000, 0.2957180000, 0.6367530000", \
                        "0.1012070000, 0.1079840000, 0.1227370000, 0.1524350000, 0.2106430000, 0.3347040000, 0.6471990000", \
                        "0.1737300000, 0.1835000000, 0.2046600000, 0.2456900000, 0.3216300000, 0.4611500000, 0.7459600000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0156505656, 0.0157962253, 0.0159724798, 0.0161573352, 0.0164246473, 0.0164443034, 0.0165455270", \
                        "0.0153798300, 0.0155321351, 0.0157634444, 0.0160024714, 0.0161484794, 0.0163925443, 0.0165322484", \
                        "0.0150938499, 0.0152178849, 0.0154280175, 0.0157252355, 0.0159812390, 0.0158783622, 0.0160444480", \
                        "0.0148900787, 0.0149696882, 0.0150835333, 0.0152987749, 0.0156392780, 0.0159396574, 0.0161937677", \
                        "0.0147332730, 0.0149189002, 0.0148929510, 0.0150708482, 0.0151533584, 0.0155235800, 0.0158615024", \
                        "0.0150414325, 0.0149913823, 0.0149206883, 0.0148906652, 0.0148749087, 0.0149245278, 0.0151679751", \
                        "0.0162161299, 0.0160871272, 0.0158715482, 0.0155453597, 0.0151336742, 0.0147470026, 0.0145273594");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0023446968, 0.0024307393, 0.0025583163, 0.0026015049, 0.0028168252, 0.0029849860, 0.0030117623", \
                        "0.0020972027, 0.0022110081, 0.0023945691, 0.0026210855, 0.0027447861, 0.0028700151, 0.0029345076", \
                        "0.0017985751, 0.0018966453, 0.0020994479, 0.0023828335, 0.0027295093, 0.0028257361, 0.0029580156", \
                        "0.0015067192, 0.0015608433, 0.0016953959, 0.0019446641, 0.0022934418, 0.0026268058, 0.0028683810", \
                        "0.0014083288, 0.0013860927, 0.0014554964, 0.0016027138, 0.0017855566, 0.0021700301, 0.0025359144", \
                        "0.0016678421, 0.0016405559, 0.0015647676, 0.0014727796, 0.0014751505, 0.0016336862, 0.0019603188", \
                        "0.0029017739, 0.0027616907, 0.0025176394, 0.0021459241, 0.0017344705, 0.0013865980, 0.0012740254");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0176112331, 0.0176993609, 0.0177861245, 0.0178582506, 0.0181016405, 0.0180882074, 0.0182059051", \
                        "0.0174044795, 0.0175077950, 0.0176536409, 0.0178416018, 0.0179297214, 0.0181024285, 0.0182498987", \
                        "0.0171714050, 0.0172559566, 0.0174345573, 0.0176577911, 0.0178738291, 0.0177325645, 0.0179052334", \
                        "0.0170018162, 0.0170614948, 0.0171698266, 0.0173926981, 0.0176771899, 0.0179560356, 0.0182049833", \
                        "0.0169295210, 0.0171186938, 0.0171753189, 0.0172955266, 0.0174086146, 0.0177802305, 0.0181098653", \
                        "0.0173023853, 0.0172789272, 0.0172949715, 0.0172749924, 0.0172848749, 0.0173624495, 0.0176285421", \
                        "0.0185415278, 0.0184665945, 0.0183224137, 0.0180852904, 0.0177386950, 0.0174026265, 0.0172152739");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0015723639, 0.0016710499, 0.0018257117, 0.0018898996, 0.0021195187, 0.0022643491, 0.0022882806", \
                        "0.0013037975, 0.0014348536, 0.0016354389, 0.0018675106, 0.0020591666, 0.0022127131, 0.0022822706", \
                        "0.0009856868, 0.0011214205, 0.0013364017, 0.0016926181, 0.0020301312, 0.0021728337, 0.0023194639", \
                        "0.0006906058, 0.0007846023, 0.0009519242, 0.0012586291, 0.0016824583, 0.0020200658, 0.0022924593", \
                        "0.0005066647, 0.0005486216, 0.0006556992, 0.0009009869, 0.0011928510, 0.0016818360, 0.0021216282", \
                        "0.0005364104, 0.0005428189, 0.0005547835, 0.0006134196, 0.0007813410, 0.0011160245, 0.0015836316", \
                        "0.0012887964, 0.0012060384, 0.0010572696, 0.0008603108, 0.0006985130, 0.0006615009, 0.0008387294");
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
                    values("0.1131070000, 0.1248300000, 0.1495960000, 0.2023450000, 0.3203080000, 0.6024350000, 1.2981100000", \
                        "0.1173400000, 0.1290520000, 0.1538580000, 0.2067960000, 0.3248920000, 0.6062770000, 1.3020300000", \
                        "0.1273960000, 0.1389930000, 0.1637080000, 0.2168510000, 0.3354470000, 0.6198550000, 1.3157200000", \
                        "0.1504200000, 0.1618740000, 0.1865040000, 0.2400460000, 0.3594150000, 0.6493660000, 1.3455200000", \
                        "0.1873810000, 0.1990960000, 0.2241920000, 0.2794820000, 0.4126690000, 0.7166530000, 1.4130700000", \
                        "0.2723730000, 0.2949120000, 0.3402720000, 0.4244760000, 0.5703010000, 0.8729260000, 1.5689300000", \
                        "0.4300400000, 0.4632420000, 0.5313480000, 0.6590650000, 0.8794820000, 1.2377700000, 1.9308100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0728749000, 0.0881078000, 0.1229106000, 0.2024510000, 0.3848500000, 0.8044860000, 1.7698130000", \
                        "0.0728044000, 0.0880924000, 0.1229462000, 0.2024720000, 0.3848870000, 0.8044060000, 1.7698470000", \
                        "0.0721330000, 0.0876870000, 0.1228090000, 0.2024620000, 0.3848820000, 0.8044310000, 1.7698480000", \
                        "0.0758430000, 0.0893550000, 0.1221780000, 0.2020380000, 0.3848960000, 0.8044850000, 1.7698040000", \
                        "0.1040510000, 0.1161500000, 0.1423540000, 0.2095620000, 0.3842550000, 0.8044780000, 1.7698150000", \
                        "0.1555530000, 0.1730510000, 0.2080070000, 0.2739580000, 0.4166500000, 0.8052300000, 1.7698400000", \
                        "0.2409900000, 0.2680200000, 0.3206600000, 0.4151700000, 0.5778200000, 0.8976100000, 1.7752500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1661500000, 0.1741190000, 0.1909690000, 0.2264570000, 0.3041900000, 0.4792360000, 0.8842820000", \
                        "0.1698280000, 0.1777910000, 0.1946610000, 0.2302170000, 0.3072880000, 0.4810430000, 0.8861290000", \
                        "0.1811830000, 0.1891510000, 0.2060460000, 0.2416780000, 0.3190900000, 0.4946840000, 0.8997370000", \
                        "0.2113570000, 0.2194270000, 0.2365250000, 0.2723460000, 0.3499390000, 0.5257720000, 0.9307690000", \
                        "0.2832760000, 0.2916510000, 0.3093110000, 0.3457730000, 0.4238190000, 0.5997930000, 1.0047200000", \
                        "0.4159880000, 0.4259620000, 0.4459530000, 0.4853010000, 0.5659750000, 0.7424110000, 1.1471300000", \
                        "0.6325640000, 0.6449510000, 0.6694700000, 0.7145140000, 0.7994530000, 0.9785290000, 1.3852200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0538680000, 0.0628070000, 0.0824770000, 0.1262790000, 0.2274750000, 0.4655330000, 1.0184710000", \
                        "0.0539350000, 0.0628810000, 0.0825420000, 0.1263370000, 0.2275030000, 0.4656030000, 1.0185270000", \
                        "0.0540890000, 0.0629640000, 0.0826320000, 0.1263870000, 0.2275360000, 0.4656390000, 1.0185310000", \
                        "0.0544800000, 0.0633960000, 0.0828000000, 0.1265760000, 0.2275750000, 0.4656250000, 1.0184760000", \
                        "0.0577780000, 0.0659460000, 0.0848250000, 0.1271250000, 0.2277820000, 0.4655520000, 1.0185370000", \
                        "0.0910860000, 0.1025810000, 0.1249050000, 0.1680540000, 0.2537250000, 0.4663900000, 1.0185600000", \
                        "0.1641200000, 0.1799200000, 0.2112100000, 0.2690300000, 0.3718400000, 0.5680800000, 1.0181400000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1164090000, 0.1281670000, 0.1532150000, 0.2068150000, 0.3259240000, 0.6188620000, 1.3144900000", \
                        "0.1207270000, 0.1324840000, 0.1575560000, 0.2112900000, 0.3304310000, 0.6240510000, 1.3197100000", \
                        "0.1296950000, 0.1413940000, 0.1663910000, 0.2202070000, 0.3398280000, 0.6384460000, 1.3341600000", \
                        "0.1491470000, 0.1607250000, 0.1856190000, 0.2395440000, 0.3634630000, 0.6669260000, 1.3627900000", \
                        "0.1886300000, 0.2022950000, 0.2314140000, 0.2908870000, 0.4242180000, 0.7279620000, 1.4240900000", \
                        "0.2844320000, 0.3034200000, 0.3422930000, 0.4179910000, 0.5626530000, 0.8671820000, 1.5639100000", \
                        "0.4403890000, 0.4700430000, 0.5296290000, 0.6407320000, 0.8360060000, 1.1839900000, 1.8849800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0741840000, 0.0891462000, 0.1235605000, 0.2026990000, 0.3848930000, 0.8044590000, 1.7698370000", \
                        "0.0741914000, 0.0891670000, 0.1235910000, 0.2027240000, 0.3849090000, 0.8044450000, 1.7698520000", \
                        "0.0741020000, 0.0891090000, 0.1235750000, 0.2027060000, 0.3848990000, 0.8044490000, 1.7698490000", \
                        "0.0750180000, 0.0892480000, 0.1231790000, 0.2026170000, 0.3848670000, 0.8044580000, 1.7698280000", \
                        "0.0916430000, 0.1045410000, 0.1343470000, 0.2074210000, 0.3848590000, 0.8044390000, 1.7698500000", \
                        "0.1329870000, 0.1470880000, 0.1789780000, 0.2469950000, 0.4054230000, 0.8059700000, 1.7698500000", \
                        "0.2164300000, 0.2353000000, 0.2745600000, 0.3531600000, 0.5120500000, 0.8661800000, 1.7763100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1559670000, 0.1654470000, 0.1843480000, 0.2212870000, 0.2974860000, 0.4651020000, 0.8502230000", \
                        "0.1610000000, 0.1704780000, 0.1893980000, 0.2264630000, 0.3023780000, 0.4685630000, 0.8536810000", \
                        "0.1739400000, 0.1834050000, 0.2023090000, 0.2394080000, 0.3154920000, 0.4834590000, 0.8685570000", \
                        "0.2057350000, 0.2151640000, 0.2340000000, 0.2710990000, 0.3473330000, 0.5157040000, 0.9008380000", \
                        "0.2807860000, 0.2902240000, 0.3090080000, 0.3460990000, 0.4224140000, 0.5909960000, 0.9762150000", \
                        "0.4251790000, 0.4359130000, 0.4563350000, 0.4954530000, 0.5732820000, 0.7420630000, 1.1272700000", \
                        "0.6611500000, 0.6747660000, 0.6997000000, 0.7442250000, 0.8261530000, 0.9964810000, 1.3823800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0442230000, 0.0531535000, 0.0733901000, 0.1192865000, 0.2241110000, 0.4650520000, 1.0185080000", \
                        "0.0444244000, 0.0533695000, 0.0735973000, 0.1194440000, 0.2241870000, 0.4649450000, 1.0185250000", \
                        "0.0443660000, 0.0533510000, 0.0737020000, 0.1195980000, 0.2243770000, 0.4650990000, 1.0185210000", \
                        "0.0476180000, 0.0558030000, 0.0751120000, 0.1198160000, 0.2244530000, 0.4651230000, 1.0185080000", \
                        "0.0636350000, 0.0723950000, 0.0906580000, 0.1319470000, 0.2291820000, 0.4649630000, 1.0184950000", \
                        "0.1003310000, 0.1107530000, 0.1331840000, 0.1772100000, 0.2693490000, 0.4828440000, 1.0191700000", \
                        "0.1705100000, 0.1861200000, 0.2175900000, 0.2756300000, 0.3818200000, 0.5902000000, 1.0691400000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0185924701, 0.0186281359, 0.0186537870, 0.0186538677, 0.0184240617, 0.0175957764, 0.0153871034", \
                        "0.0184192148, 0.0184734008, 0.0185471330, 0.0185639646, 0.0184326365, 0.0176878821, 0.0154908442", \
                        "0.0182621671, 0.0183166465, 0.0184019856, 0.0184790069, 0.0183529351, 0.0176144855, 0.0154362857", \
                        "0.0181995586, 0.0182315143, 0.0182945683, 0.0183768364, 0.0183164692, 0.0176542889, 0.0155320498", \
                        "0.0182583818, 0.0182920990, 0.0182916837, 0.0183300319, 0.0183041540, 0.0177317732, 0.0157075408", \
                        "0.0185596020, 0.0185416980, 0.0185174139, 0.0185021241, 0.0184255335, 0.0179465778, 0.0160831653", \
                        "0.0194783761, 0.0194150257, 0.0193072716, 0.0191590765, 0.0189541782, 0.0185357559, 0.0169347144");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0064851840, -0.0064187558, -0.0063349267, -0.0062786518, -0.0060836737, -0.0059495453, -0.0058608399", \
                        "-0.0066198058, -0.0065189212, -0.0063884700, -0.0062503374, -0.0062423838, -0.0059976432, -0.0059041341", \
                        "-0.0068389912, -0.0067145580, -0.0065272214, -0.0063228020, -0.0061096954, -0.0061730487, -0.0060533477", \
                        "-0.0070892177, -0.0069781718, -0.0067788097, -0.0065053577, -0.0062276625, -0.0060569340, -0.0059050876", \
                        "-0.0072805771, -0.0072209755, -0.0070463295, -0.0067825570, -0.0064596549, -0.0061598147, -0.0059415804", \
                        "-0.0073420484, -0.0073004602, -0.0072063055, -0.0070291357, -0.0067200000, -0.0063553585, -0.0060600576", \
                        "-0.0070185469, -0.0070213517, -0.0070116074, -0.0069583916, -0.0068032538, -0.0065415825, -0.0062148472");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0023446968, 0.0024520736, 0.0026017252, 0.0026316709, 0.0025310573, 0.0017069785, 0.0000450988", \
                        "0.0020972027, 0.0022038116, 0.0023433532, 0.0023813127, 0.0022146878, 0.0012682016, -0.0003931732", \
                        "0.0017985751, 0.0018881980, 0.0020269944, 0.0020787517, 0.0019490140, 0.0010881933, -0.0005577385", \
                        "0.0015067192, 0.0015713790, 0.0016948893, 0.0018365438, 0.0018263732, 0.0012451149, -0.0003610885", \
                        "0.0014083288, 0.0014259021, 0.0015071000, 0.0017027696, 0.0017610688, 0.0013777678, -0.0001084644", \
                        "0.0016678421, 0.0016878032, 0.0017721306, 0.0019076577, 0.0020780127, 0.0019953162, 0.0008422584", \
                        "0.0029017739, 0.0029156666, 0.0029693012, 0.0030519462, 0.0032286746, 0.0033893860, 0.0029209551");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0156505656, 0.0156173802, 0.0154917448, 0.0152736322, 0.0151477472, 0.0143729708, 0.0142621204", \
                        "0.0153798300, 0.0153431198, 0.0152311376, 0.0149855228, 0.0146270709, 0.0141628253, 0.0140400918", \
                        "0.0150938499, 0.0150565391, 0.0149424072, 0.0146936140, 0.0143476428, 0.0140183660, 0.0139152745", \
                        "0.0148900787, 0.0148657166, 0.0147787898, 0.0146035993, 0.0144226037, 0.0142995942, 0.0141766462", \
                        "0.0147332730, 0.0147894456, 0.0147950908, 0.0146975309, 0.0144880326, 0.0142981731, 0.0141644983", \
                        "0.0150414325, 0.0150470364, 0.0150725850, 0.0150807754, 0.0150113665, 0.0148731014, 0.0147381722", \
                        "0.0162161299, 0.0162541975, 0.0162819728, 0.0163538907, 0.0163956020, 0.0163648592, 0.0162549573");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0195186985, 0.0195347239, 0.0195270382, 0.0194578922, 0.0192990817, 0.0184620696, 0.0162348800", \
                        "0.0194363627, 0.0194596789, 0.0194881271, 0.0194982688, 0.0193466045, 0.0185448914, 0.0163240870", \
                        "0.0193625718, 0.0193773763, 0.0194360752, 0.0194345946, 0.0192348313, 0.0185181977, 0.0163077049", \
                        "0.0193081116, 0.0193228999, 0.0193606456, 0.0193994917, 0.0192794810, 0.0185585006, 0.0163866874", \
                        "0.0192792453, 0.0193063401, 0.0193213474, 0.0193508835, 0.0192904425, 0.0186549371, 0.0165764759", \
                        "0.0192782880, 0.0192922513, 0.0193205432, 0.0193528382, 0.0193385748, 0.0188836209, 0.0170144503", \
                        "0.0195747973, 0.0195531257, 0.0195296047, 0.0195134411, 0.0194974994, 0.0192878370, 0.0178631199");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0064611282, -0.0064533183, -0.0064250440, -0.0064244825, -0.0062492316, -0.0062043491, -0.0061525013", \
                        "-0.0065606718, -0.0065398236, -0.0065103605, -0.0064884648, -0.0064858478, -0.0063917506, -0.0063409417", \
                        "-0.0067082785, -0.0066638846, -0.0066288723, -0.0065451925, -0.0064614307, -0.0065304772, -0.0064685855", \
                        "-0.0068694648, -0.0068236460, -0.0067578978, -0.0066640937, -0.0065581034, -0.0064862609, -0.0064158310", \
                        "-0.0069974330, -0.0069692032, -0.0068934266, -0.0067986723, -0.0066792154, -0.0065500161, -0.0064513401", \
                        "-0.0070339254, -0.0070133817, -0.0069713559, -0.0069109502, -0.0067910470, -0.0066375047, -0.0065061795", \
                        "-0.0066993569, -0.0067152187, -0.0067335247, -0.0067493344, -0.0067295520, -0.0066534195, -0.0065385664");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0015723639, 0.0016815493, 0.0018662330, 0.0019714981, 0.0020222008, 0.0013666313, -0.0002472442", \
                        "0.0013037975, 0.0014136197, 0.0015772988, 0.0016859059, 0.0017028803, 0.0008093590, -0.0007883519", \
                        "0.0009856868, 0.0010970364, 0.0012482546, 0.0014425667, 0.0012502605, 0.0005762054, -0.0010102425", \
                        "0.0006906058, 0.0007883763, 0.0009353046, 0.0011180821, 0.0011221041, 0.0006224177, -0.0009246610", \
                        "0.0005066647, 0.0005579741, 0.0006877105, 0.0008893131, 0.0009759818, 0.0006400713, -0.0007937483", \
                        "0.0005364104, 0.0005699856, 0.0006696980, 0.0008398005, 0.0010291126, 0.0009674135, -0.0001543812", \
                        "0.0012887964, 0.0013155179, 0.0013838368, 0.0014957782, 0.0016898948, 0.0018658300, 0.0014114158");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0176112331, 0.0177338170, 0.0178925042, 0.0180558443, 0.0183745932, 0.0180316203, 0.0181505312", \
                        "0.0174044795, 0.0175214619, 0.0176970364, 0.0178972792, 0.0180049584, 0.0177592560, 0.0178815349", \
                        "0.0171714050, 0.0172759440, 0.0174583213, 0.0176139929, 0.0177471191, 0.0175272166, 0.0176412863", \
                        "0.0170018162, 0.0171008657, 0.0172682384, 0.0174703997, 0.0177241685, 0.0179338645, 0.0180544889", \
                        "0.0169295210, 0.0171472901, 0.0172483779, 0.0174357758, 0.0177017556, 0.0178839973, 0.0180243196", \
                        "0.0173023853, 0.0173535101, 0.0175007973, 0.0176669412, 0.0179032812, 0.0181229497, 0.0182982349", \
                        "0.0185415278, 0.0185581655, 0.0186407655, 0.0187899447, 0.0190108615, 0.0192566308, 0.0194605239");
                }
            }
        }
    }
}
