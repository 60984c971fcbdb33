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
            capacitance : 0.0072327778;
            rise_capacitance : 0.0072378889;
            fall_capacitance : 0.0072276667;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0077996389;
            rise_capacitance : 0.0078155556;
            fall_capacitance : 0.0077837222;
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
                        "0.1074020000, 0.1153140000, 0.1310500000, 0.1596150000, 0.2076140000, 0.2883180000, 0.4656440000", \
                        "0.1687670000, 0.1810140000, 0.2059550000, 0.2518700000, 0.3285050000, 0.4478540000, 0.6358560000", \
                        "0.2707240000, 0.2894420000, 0.3276260000, 0.3993310000, 0.5217030000, 0.7132730000, 0.9981580000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0216633000, 0.0258121000, 0.0354163000, 0.0574470000, 0.1076741000, 0.2205906000, 0.4784940000", \
                        "0.0217658000, 0.0259407000, 0.0355638000, 0.0576209000, 0.1078003000, 0.2206380000, 0.4785800000", \
                        "0.0254223000, 0.0286948000, 0.0368380000, 0.0576160000, 0.1078840000, 0.2206020000, 0.4784420000", \
                        "0.0406420000, 0.0440260000, 0.0504370000, 0.0658320000, 0.1098420000, 0.2206170000, 0.4785290000", \
                        "0.0679300000, 0.0727760000, 0.0818030000, 0.1006140000, 0.1351860000, 0.2277780000, 0.4784940000", \
                        "0.1131040000, 0.1202330000, 0.1351780000, 0.1627010000, 0.2097660000, 0.2910310000, 0.4988640000", \
                        "0.1887800000, 0.2005500000, 0.2246400000, 0.2691600000, 0.3433900000, 0.4595900000, 0.6510900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0350179000, 0.0393271000, 0.0488828000, 0.0700997000, 0.1180080000, 0.2273790000, 0.4779360000", \
                        "0.0382769000, 0.0426445000, 0.0523841000, 0.0739674000, 0.1223220000, 0.2313840000, 0.4820880000", \
                        "0.0479098000, 0.0520881000, 0.0616997000, 0.0834225000, 0.1322890000, 0.2416400000, 0.4924970000", \
                        "0.0654087000, 0.0714765000, 0.0837263000, 0.1070070000, 0.1556880000, 0.2656540000, 0.5168890000", \
                        "0.0862073000, 0.0952974000, 0.1137730000, 0.1489130000, 0.2103480000, 0.3213500000, 0.5727540000", \
                        "0.1040710000, 0.1177960000, 0.1459170000, 0.1994170000, 0.2924590000, 0.4446560000, 0.7027970000", \
                        "0.1034800000, 0.1235950000, 0.1651910000, 0.2451100000, 0.3860360000, 0.6180320000, 0.9825180000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0306851000, 0.0361162000, 0.0487320000, 0.0776577000, 0.1429856000, 0.2925580000, 0.6366980000", \
                        "0.0305294000, 0.0360133000, 0.0486666000, 0.0776505000, 0.1430263000, 0.2926350000, 0.6367240000", \
                        "0.0323114000, 0.0370174000, 0.0487030000, 0.0774730000, 0.1430080000, 0.2926870000, 0.6367330000", \
                        "0.0463200000, 0.0512300000, 0.0605400000, 0.0837570000, 0.1435910000, 0.2925070000, 0.6366480000", \
                        "0.0726530000, 0.0789350000, 0.0923280000, 0.1179170000, 0.1673350000, 0.2970230000, 0.6367430000", \
                        "0.1171250000, 0.1260120000, 0.1452430000, 0.1807500000, 0.2447370000, 0.3612510000, 0.6524860000", \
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
                        "0.1282510000, 0.1345740000, 0.1484060000, 0.1738970000, 0.2192880000, 0.3009320000, 0.4844770000", \
                        "0.2019910000, 0.2126940000, 0.2341180000, 0.2750960000, 0.3468760000, 0.4633580000, 0.6544560000", \
                        "0.3232330000, 0.3390170000, 0.3721090000, 0.4364270000, 0.5510360000, 0.7371740000, 1.0215600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0301408000, 0.0342774000, 0.0438521000, 0.0659520000, 0.1168576000, 0.2330110000, 0.4988290000", \
                        "0.0301357000, 0.0343307000, 0.0439465000, 0.0660514000, 0.1168354000, 0.2328540000, 0.4987610000", \
                        "0.0310350000, 0.0348660000, 0.0438820000, 0.0659810000, 0.1169420000, 0.2330650000, 0.4988310000", \
                        "0.0444240000, 0.0471480000, 0.0538940000, 0.0715610000, 0.1176280000, 0.2329590000, 0.4987610000", \
                        "0.0712750000, 0.0763470000, 0.0855810000, 0.1037840000, 0.1393470000, 0.2385170000, 0.4987690000", \
                        "0.1175160000, 0.1255340000, 0.1393290000, 0.1666530000, 0.2137880000, 0.2979550000, 0.5162630000", \
                        "0.1947000000, 0.2062500000, 0.2301700000, 0.2744500000, 0.3490200000, 0.4673300000, 0.6640500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0454975000, 0.0499099000, 0.0596359000, 0.0811116000, 0.1291460000, 0.2385740000, 0.4891530000", \
                        "0.0488189000, 0.0533193000, 0.0632677000, 0.0851248000, 0.1335770000, 0.2422230000, 0.4929260000", \
                        "0.0568774000, 0.0613273000, 0.0712693000, 0.0934165000, 0.1425840000, 0.2524420000, 0.5033900000", \
                        "0.0724554000, 0.0777811000, 0.0891586000, 0.1123900000, 0.1617910000, 0.2721560000, 0.5235950000", \
                        "0.0942807000, 0.1018970000, 0.1175490000, 0.1478280000, 0.2051070000, 0.3176840000, 0.5699760000", \
                        "0.1146600000, 0.1264330000, 0.1508660000, 0.1971640000, 0.2779580000, 0.4159400000, 0.6766710000", \
                        "0.1148040000, 0.1333670000, 0.1714830000, 0.2438810000, 0.3693470000, 0.5725390000, 0.9009720000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0313389000, 0.0367636000, 0.0493517000, 0.0781062000, 0.1430962000, 0.2926790000, 0.6367390000", \
                        "0.0312997000, 0.0367359000, 0.0493239000, 0.0781221000, 0.1431650000, 0.2925980000, 0.6366820000", \
                        "0.0314700000, 0.0366730000, 0.0492240000, 0.0780440000, 0.1432150000, 0.2924700000, 0.6366920000", \
                        "0.0402320000, 0.0450840000, 0.0554430000, 0.0811640000, 0.1433830000, 0.2925070000, 0.6366290000", \
                        "0.0612550000, 0.0663050000, 0.0781100000, 0.1025830000, 0.1571600000, 0.2957180000, 0.6367530000", \
                        "0.1013520000, 0.1079480000, 0.1228980000, 0.1524540000, 0.2106430000, 0.3347040000, 0.6471990000", \
                        "0.1737300000, 0.1835000000, 0.2046600000, 0.2456900000, 0.3216300000, 0.4611500000, 0.7459600000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0156841158, 0.0158045327, 0.0159615193, 0.0161386304, 0.0163992424, 0.0164110025, 0.0165138868", \
                        "0.0154109343, 0.0155407453, 0.0157532451, 0.0159871375, 0.0161251791, 0.0163666570, 0.0165058526", \
                        "0.0151220818, 0.0152279845, 0.0154216433, 0.0157095292, 0.0159610751, 0.0158537823, 0.0160183810", \
                        "0.0149161738, 0.0149638422, 0.0150782674, 0.0152855801, 0.0156213618, 0.0159187901, 0.0161722069", \
                        "0.0147900312, 0.0147994944, 0.0148512845, 0.0150302769, 0.0151032043, 0.0154726290, 0.0158107232", \
                        "0.0150514346, 0.0150226031, 0.0149268361, 0.0148875423, 0.0148660730, 0.0149160995, 0.0151597710", \
                        "0.0162296677, 0.0161113743, 0.0158780072, 0.0155411405, 0.0151311225, 0.0147394923, 0.0145176068");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0023448945, 0.0024304034, 0.0025563862, 0.0025955983, 0.0028165684, 0.0029890260, 0.0030152940", \
                        "0.0020973680, 0.0022081593, 0.0023827120, 0.0026229402, 0.0027448702, 0.0028705252, 0.0029342040", \
                        "0.0017982790, 0.0018972728, 0.0020998565, 0.0023876295, 0.0027300034, 0.0028282814, 0.0029574918", \
                        "0.0015070666, 0.0015584802, 0.0016949218, 0.0019442645, 0.0022931250, 0.0026264645, 0.0028688585", \
                        "0.0014031252, 0.0014034497, 0.0014622407, 0.0016019306, 0.0017904132, 0.0021751455, 0.0025414223", \
                        "0.0016691771, 0.0016202991, 0.0015659114, 0.0014740987, 0.0014802325, 0.0016321810, 0.0019615495", \
                        "0.0029019430, 0.0027469076, 0.0025178790, 0.0021548570, 0.0017294776, 0.0013864013, 0.0012734395");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0176478544, 0.0177125543, 0.0177908321, 0.0178853252, 0.0180797890, 0.0180630784, 0.0181815025", \
                        "0.0174397696, 0.0175260691, 0.0176780268, 0.0178116112, 0.0179077857, 0.0180779737, 0.0182245785", \
                        "0.0171950199, 0.0172943312, 0.0174414910, 0.0176660068, 0.0178644675, 0.0177220449, 0.0178856869", \
                        "0.0170277571, 0.0170732238, 0.0171736665, 0.0173874317, 0.0176657632, 0.0179401470, 0.0181899326", \
                        "0.0169914033, 0.0170261127, 0.0171351782, 0.0172626185, 0.0173598048, 0.0177281732, 0.0180567053", \
                        "0.0173209370, 0.0173056681, 0.0173011846, 0.0172691028, 0.0172792605, 0.0173570595, 0.0176088774", \
                        "0.0185575662, 0.0184973775, 0.0183326817, 0.0180828672, 0.0177404813, 0.0173973817, 0.0172046571");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0015723835, 0.0016707704, 0.0018178917, 0.0018654458, 0.0021190834, 0.0022771546, 0.0022857831", \
                        "0.0013030411, 0.0014269993, 0.0016164138, 0.0018903499, 0.0020599366, 0.0022138920, 0.0022857101", \
                        "0.0009920471, 0.0011007602, 0.0013297989, 0.0016753495, 0.0020247880, 0.0021694276, 0.0023107174", \
                        "0.0006942925, 0.0007728334, 0.0009486636, 0.0012547767, 0.0016787753, 0.0020163728, 0.0022895500", \
                        "0.0005077243, 0.0005484028, 0.0006558882, 0.0008943563, 0.0011899859, 0.0016806472, 0.0021208239", \
                        "0.0005361851, 0.0005368534, 0.0005537806, 0.0006152114, 0.0007841417, 0.0011128345, 0.0015934533", \
                        "0.0012888137, 0.0011999409, 0.0010573914, 0.0008638109, 0.0006964095, 0.0006614902, 0.0008410877");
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
                        "0.1873470000, 0.1990730000, 0.2242310000, 0.2794860000, 0.4126690000, 0.7166530000, 1.4130700000", \
                        "0.2725130000, 0.2949980000, 0.3402970000, 0.4244780000, 0.5703010000, 0.8729260000, 1.5689300000", \
                        "0.4300400000, 0.4632420000, 0.5313480000, 0.6590650000, 0.8794820000, 1.2377700000, 1.9308100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0499010000, 0.0631440000, 0.0941480000, 0.1669290000, 0.3366410000, 0.8044860000, 1.7698130000", \
                        "0.0499160000, 0.0631620000, 0.0941470000, 0.1669430000, 0.3366800000, 0.8044060000, 1.7698470000", \
                        "0.0499650000, 0.0632420000, 0.0941950000, 0.1669450000, 0.3366650000, 0.8044310000, 1.7698480000", \
                        "0.0505560000, 0.0636750000, 0.0944580000, 0.1670500000, 0.3367440000, 0.8044850000, 1.7698040000", \
                        "0.0539160000, 0.0665210000, 0.0972830000, 0.2096610000, 0.3842550000, 0.8044780000, 1.7698150000", \
                        "0.1551890000, 0.1731440000, 0.2080640000, 0.2739740000, 0.4166500000, 0.8052300000, 1.7698400000", \
                        "0.2409900000, 0.2680200000, 0.3206600000, 0.4151700000, 0.5778200000, 0.8976100000, 1.7752500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1661500000, 0.1741190000, 0.1909690000, 0.2264570000, 0.3041900000, 0.4792360000, 0.8842820000", \
                        "0.1698280000, 0.1777910000, 0.1946610000, 0.2302170000, 0.3072880000, 0.4810430000, 0.8861290000", \
                        "0.1811830000, 0.1891510000, 0.2060460000, 0.2416780000, 0.3190900000, 0.4946840000, 0.8997370000", \
                        "0.2113570000, 0.2194270000, 0.2365250000, 0.2723460000, 0.3499390000, 0.5257720000, 0.9307690000", \
                        "0.2832820000, 0.2916530000, 0.3093110000, 0.3457690000, 0.4238180000, 0.5997930000, 1.0047200000", \
                        "0.4160810000, 0.4258670000, 0.4459560000, 0.4853280000, 0.5659750000, 0.7424110000, 1.1471300000", \
                        "0.6325640000, 0.6449510000, 0.6694700000, 0.7145140000, 0.7994530000, 0.9785290000, 1.3852200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0538680000, 0.0628070000, 0.0824770000, 0.1262790000, 0.2274750000, 0.4655330000, 1.0184710000", \
                        "0.0539350000, 0.0628810000, 0.0825420000, 0.1263370000, 0.2275030000, 0.4656030000, 1.0185270000", \
                        "0.0540890000, 0.0629640000, 0.0826320000, 0.1263870000, 0.2275360000, 0.4656390000, 1.0185310000", \
                        "0.0544800000, 0.0633960000, 0.0828000000, 0.1265760000, 0.2275750000, 0.4656250000, 1.0184760000", \
                        "0.0577780000, 0.0659470000, 0.0848260000, 0.1274990000, 0.2277820000, 0.4655520000, 1.0185370000", \
                        "0.0605750000, 0.0697270000, 0.0885270000, 0.1308890000, 0.2303500000, 0.4663900000, 1.0185600000", \
                        "0.0748200000, 0.0842600000, 0.1017900000, 0.1424500000, 0.2357400000, 0.4671300000, 1.0181400000");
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
                        "0.1887200000, 0.2023550000, 0.2314290000, 0.2908900000, 0.4242180000, 0.7279620000, 1.4240900000", \
                        "0.2843280000, 0.3033690000, 0.3422970000, 0.4179950000, 0.5626530000, 0.8671820000, 1.5639100000", \
                        "0.4403890000, 0.4700430000, 0.5296290000, 0.6407320000, 0.8360060000, 1.1839900000, 1.8849800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0499920000, 0.0632270000, 0.0941780000, 0.1668920000, 0.3365370000, 0.8044590000, 1.7698370000", \
                        "0.0500220000, 0.0632510000, 0.0942130000, 0.1669500000, 0.3366460000, 0.8044450000, 1.7698520000", \
                        "0.0500720000, 0.0632810000, 0.0942550000, 0.1669860000, 0.3367030000, 0.8044490000, 1.7698490000", \
                        "0.0503620000, 0.0635650000, 0.0943980000, 0.1670490000, 0.3848670000, 0.8044580000, 1.7698280000", \
                        "0.0916660000, 0.1045550000, 0.1343530000, 0.2073130000, 0.3848590000, 0.8044390000, 1.7698500000", \
                        "0.1329860000, 0.1472690000, 0.1790670000, 0.2470680000, 0.4054230000, 0.8059700000, 1.7698500000", \
                        "0.2164300000, 0.2353000000, 0.2745600000, 0.3531600000, 0.5120500000, 0.8661800000, 1.7763100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1559670000, 0.1654470000, 0.1843480000, 0.2212870000, 0.2974860000, 0.4651020000, 0.8502230000", \
                        "0.1610000000, 0.1704780000, 0.1893980000, 0.2264630000, 0.3023780000, 0.4685630000, 0.8536810000", \
                        "0.1739400000, 0.1834050000, 0.2023090000, 0.2394080000, 0.3154920000, 0.4834590000, 0.8685570000", \
                        "0.2057350000, 0.2151640000, 0.2340000000, 0.2710990000, 0.3473330000, 0.5157040000, 0.9008380000", \
                        "0.2807590000, 0.2902210000, 0.3090060000, 0.3460800000, 0.4224140000, 0.5909960000, 0.9762150000", \
                        "0.4250920000, 0.4359330000, 0.4563380000, 0.4954370000, 0.5732820000, 0.7420630000, 1.1272700000", \
                        "0.6611500000, 0.6747660000, 0.6997000000, 0.7442250000, 0.8261530000, 0.9964810000, 1.3823800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0431710000, 0.0512020000, 0.0691560000, 0.1098340000, 0.2047970000, 0.4291990000, 0.9511380000", \
                        "0.0431900000, 0.0512180000, 0.0691680000, 0.1098560000, 0.2047890000, 0.4291490000, 0.9511350000", \
                        "0.0432550000, 0.0512940000, 0.0692020000, 0.1099040000, 0.2047690000, 0.4291650000, 0.9511400000", \
                        "0.0433790000, 0.0515010000, 0.0693780000, 0.1100890000, 0.2047530000, 0.4290290000, 0.9511150000", \
                        "0.0449230000, 0.0527230000, 0.0706250000, 0.1103780000, 0.2051990000, 0.4291800000, 0.9511230000", \
                        "0.0544390000, 0.0627340000, 0.0794540000, 0.1164500000, 0.2085300000, 0.4297800000, 0.9511800000", \
                        "0.0741600000, 0.0823900000, 0.0988600000, 0.1331900000, 0.2188900000, 0.4345300000, 0.9530500000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0186213565, 0.0186570469, 0.0186871102, 0.0187147383, 0.0186069850, 0.0180943623, 0.0166173587", \
                        "0.0184469631, 0.0185015053, 0.0185789431, 0.0186249487, 0.0186105035, 0.0181834443, 0.0167135729", \
                        "0.0182896401, 0.0183412516, 0.0184319555, 0.0185349694, 0.0185212983, 0.0180977538, 0.0166453669", \
                        "0.0182244504, 0.0182566859, 0.0183210705, 0.0184232879, 0.0184651572, 0.0181099796, 0.0167099374", \
                        "0.0182921515, 0.0183016188, 0.0183129349, 0.0183710165, 0.0184165506, 0.0181280496, 0.0168157553", \
                        "0.0185773128, 0.0185808949, 0.0185334936, 0.0185209671, 0.0184789542, 0.0182326860, 0.0170408528", \
                        "0.0194956502, 0.0194469591, 0.0193226405, 0.0191639947, 0.0189777219, 0.0186712318, 0.0176167511");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0064575707, -0.0063940909, -0.0063162230, -0.0062816642, -0.0060722748, -0.0059433007, -0.0058584093", \
                        "-0.0065933642, -0.0064924067, -0.0063683314, -0.0062347944, -0.0062314604, -0.0059884091, -0.0058901258", \
                        "-0.0068103519, -0.0066893171, -0.0065058216, -0.0063037846, -0.0060978656, -0.0061658586, -0.0060456821", \
                        "-0.0070595719, -0.0069458515, -0.0067555173, -0.0064879431, -0.0062156571, -0.0060482985, -0.0058981054", \
                        "-0.0072463896, -0.0071777302, -0.0070157473, -0.0067694930, -0.0064470367, -0.0061509512, -0.0059347877", \
                        "-0.0072909622, -0.0072715537, -0.0071715222, -0.0070004028, -0.0067119625, -0.0063605547, -0.0060404738", \
                        "-0.0069519888, -0.0069739470, -0.0069650832, -0.0069198286, -0.0067871774, -0.0065303185, -0.0062073410");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0023448945, 0.0024517879, 0.0025993359, 0.0026127550, 0.0026402901, 0.0020524747, 0.0009158094", \
                        "0.0020973680, 0.0022045586, 0.0023424460, 0.0024065782, 0.0023213438, 0.0016103824, 0.0004832308", \
                        "0.0017982790, 0.0018871106, 0.0020289432, 0.0021037767, 0.0020485845, 0.0014194608, 0.0003041797", \
                        "0.0015070666, 0.0015690270, 0.0016953282, 0.0018475994, 0.0019071861, 0.0015491359, 0.0004694050", \
                        "0.0014031252, 0.0014418198, 0.0015148202, 0.0017056902, 0.0018118216, 0.0016229430, 0.0006460794", \
                        "0.0016691771, 0.0016700415, 0.0017704237, 0.0019060488, 0.0020951270, 0.0021149220, 0.0013931775", \
                        "0.0029019430, 0.0029035997, 0.0029695139, 0.0030612599, 0.0032247738, 0.0034080690, 0.0031644932");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0156841158, 0.0156302882, 0.0154858948, 0.0152582509, 0.0151255347, 0.0143277521, 0.0142180945", \
                        "0.0154109343, 0.0153552523, 0.0152269710, 0.0149698585, 0.0146069222, 0.0141439236, 0.0140346335", \
                        "0.0151220818, 0.0150666314, 0.0149403224, 0.0147013113, 0.0143353793, 0.0140030612, 0.0138898613", \
                        "0.0149161738, 0.0148656661, 0.0147768918, 0.0145939218, 0.0144073799, 0.0142811614, 0.0141568315", \
                        "0.0147900312, 0.0147804991, 0.0147617264, 0.0146685080, 0.0144437346, 0.0142494643, 0.0141140030", \
                        "0.0150514346, 0.0150732889, 0.0150771385, 0.0150812049, 0.0150050887, 0.0148689401, 0.0147340307", \
                        "0.0162296677, 0.0162769229, 0.0162884353, 0.0163456520, 0.0163960050, 0.0163578726, 0.0162469614");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0195510620, 0.0195678136, 0.0195735579, 0.0195888945, 0.0195002341, 0.0189862183, 0.0174916584", \
                        "0.0194700385, 0.0194984291, 0.0195447242, 0.0195525439, 0.0195418136, 0.0190648306, 0.0175720798", \
                        "0.0193809236, 0.0194201955, 0.0194714452, 0.0195091106, 0.0194220543, 0.0190269546, 0.0175476206", \
                        "0.0193292343, 0.0193573768, 0.0193903584, 0.0194532984, 0.0194437721, 0.0190374970, 0.0175910186", \
                        "0.0193087563, 0.0193207202, 0.0193438596, 0.0193953882, 0.0194097493, 0.0190644825, 0.0176980003", \
                        "0.0192939024, 0.0193241701, 0.0193372437, 0.0193716447, 0.0193938589, 0.0191683403, 0.0179574227", \
                        "0.0195885456, 0.0195765544, 0.0195426294, 0.0195208402, 0.0195158740, 0.0194047782, 0.0185020364");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0064393325, -0.0064344158, -0.0064186398, -0.0064654810, -0.0062398418, -0.0061938995, -0.0061495234", \
                        "-0.0065418568, -0.0065274735, -0.0065160783, -0.0064534591, -0.0064759793, -0.0063849973, -0.0063345058", \
                        "-0.0066758486, -0.0066578915, -0.0066137262, -0.0065441955, -0.0064522235, -0.0065231739, -0.0064625789", \
                        "-0.0068445985, -0.0068143638, -0.0067428857, -0.0066525567, -0.0065491623, -0.0064792745, -0.0064100885", \
                        "-0.0069888778, -0.0069515830, -0.0068806940, -0.0067928152, -0.0066708637, -0.0065433752, -0.0064456855", \
                        "-0.0070195035, -0.0070078127, -0.0069602967, -0.0069017892, -0.0067767718, -0.0066307663, -0.0064939293", \
                        "-0.0066907534, -0.0067102839, -0.0067253982, -0.0067383644, -0.0067250659, -0.0066478573, -0.0065307769");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0015723835, 0.0016813224, 0.0018594931, 0.0019790004, 0.0021353833, 0.0017304152, 0.0006379802", \
                        "0.0013030411, 0.0014076124, 0.0015574346, 0.0017327000, 0.0018135130, 0.0011595318, 0.0000933489", \
                        "0.0009920471, 0.0010790871, 0.0012432755, 0.0014311537, 0.0013448969, 0.0009084351, -0.0001472748", \
                        "0.0006942925, 0.0007753174, 0.0009328895, 0.0011255935, 0.0011997199, 0.0009239457, -0.0000925364", \
                        "0.0005077243, 0.0005628363, 0.0006869179, 0.0008892828, 0.0010185140, 0.0008765753, -0.0000468839", \
                        "0.0005361851, 0.0005631835, 0.0006672140, 0.0008404807, 0.0010423412, 0.0010835663, 0.0004052610", \
                        "0.0012888137, 0.0013104774, 0.0013839539, 0.0014995260, 0.0016885135, 0.0018848457, 0.0016595472");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0176478544, 0.0177479573, 0.0178952123, 0.0180828373, 0.0183511249, 0.0180015268, 0.0181159834", \
                        "0.0174397696, 0.0175418657, 0.0177156610, 0.0178679415, 0.0179836038, 0.0177318237, 0.0178496489", \
                        "0.0171950199, 0.0173004819, 0.0174650207, 0.0176440052, 0.0177357833, 0.0175081110, 0.0176266290", \
                        "0.0170277571, 0.0171136855, 0.0172703723, 0.0174645373, 0.0177110660, 0.0179169169, 0.0180372330", \
                        "0.0169914033, 0.0171075766, 0.0172109754, 0.0174001748, 0.0176512879, 0.0178311070, 0.0179692150", \
                        "0.0173209370, 0.0173823517, 0.0175120568, 0.0176651056, 0.0178950683, 0.0181163169, 0.0182786772", \
                        "0.0185575662, 0.0185766320, 0.0186506020, 0.0187890248, 0.0190099795, 0.0192502751, 0.0194494335");
                }
            }
        }
    }
}
