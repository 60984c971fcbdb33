/* sky130_fd_sc_hd__a21oi_1__ss_100C_1v60, written by python -m itty_carry.kitchar from build/kitchar/ss/sky130_fd_sc_hd__a21oi_1.json */
library ("sky130_fd_sc_hd__a21oi_1__ss_100C_1v60") {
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
    cell ("sky130_fd_sc_hd__a21oi_1") {
        area : 5.0048000000;
        cell_leakage_power : 0.0111932800;
        leakage_power () {
            when : "!A1&!A2&!B1";
            value : 0.0126033120;
        }
        leakage_power () {
            when : "!A1&!A2&B1";
            value : 0.0063664000;
        }
        leakage_power () {
            when : "!A1&A2&!B1";
            value : 0.0156000480;
        }
        leakage_power () {
            when : "!A1&A2&B1";
            value : 0.0063664480;
        }
        leakage_power () {
            when : "A1&!A2&!B1";
            value : 0.0200292800;
        }
        leakage_power () {
            when : "A1&!A2&B1";
            value : 0.0063664000;
        }
        leakage_power () {
            when : "A1&A2&!B1";
            value : 0.0159609760;
        }
        leakage_power () {
            when : "A1&A2&B1";
            value : 0.0062533760;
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
        pin ("A1") {
            direction : "input";
            capacitance : 0.0025589250;
            rise_capacitance : 0.0025430937;
            fall_capacitance : 0.0025747562;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0023145906;
            rise_capacitance : 0.0023154625;
            fall_capacitance : 0.0023137187;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0025134125;
            rise_capacitance : 0.0025129563;
            fall_capacitance : 0.0025138687;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A1&!B1)|(!A2&!B1))";
            max_capacitance : 0.0741677000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1118750000, 0.1270160000, 0.1609700000, 0.2375410000, 0.4121450000, 0.8127660000, 1.7346500000", \
                        "0.1160650000, 0.1315090000, 0.1660530000, 0.2434000000, 0.4184850000, 0.8185680000, 1.7406800000", \
                        "0.1281960000, 0.1436240000, 0.1784320000, 0.2565870000, 0.4328370000, 0.8344050000, 1.7568800000", \
                        "0.1598620000, 0.1749310000, 0.2093340000, 0.2875050000, 0.4646480000, 0.8677640000, 1.7909900000", \
                        "0.2270460000, 0.2431010000, 0.2774030000, 0.3547820000, 0.5316940000, 0.9356560000, 1.8600500000", \
                        "0.3418200000, 0.3638900000, 0.4096020000, 0.5003170000, 0.6797940000, 1.0836100000, 2.0089500000", \
                        "0.5267010000, 0.5628930000, 0.6343840000, 0.7651690000, 0.9977420000, 1.4230900000, 2.3492000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0761900000, 0.0956050000, 0.1401830000, 0.2424690000, 0.4773070000, 1.0171550000, 2.2587600000", \
                        "0.0762310000, 0.0956300000, 0.1401920000, 0.2424760000, 0.4772920000, 1.0171510000, 2.2587520000", \
                        "0.0763020000, 0.0956800000, 0.1402030000, 0.2424890000, 0.4773290000, 1.0171570000, 2.2587550000", \
                        "0.0765920000, 0.0958540000, 0.1402920000, 0.2425450000, 0.4773710000, 1.0171020000, 2.2587260000", \
                        "0.0853400000, 0.1029330000, 0.1441770000, 0.2429300000, 0.4773590000, 1.0170830000, 2.2587400000", \
                        "0.1215630000, 0.1404270000, 0.1820220000, 0.2695170000, 0.4852000000, 1.0171400000, 2.2587600000", \
                        "0.2037500000, 0.2276300000, 0.2765900000, 0.3749200000, 0.5740500000, 1.0488300000, 2.2587500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0503324000, 0.0570839000, 0.0719105000, 0.1043130000, 0.1760730000, 0.3394700000, 0.7123440000", \
                        "0.0548152000, 0.0615806000, 0.0764432000, 0.1089440000, 0.1808470000, 0.3434760000, 0.7163440000", \
                        "0.0658789000, 0.0726588000, 0.0875679000, 0.1201880000, 0.1923630000, 0.3550860000, 0.7279850000", \
                        "0.0928546000, 0.0998637000, 0.1143780000, 0.1468990000, 0.2192780000, 0.3825130000, 0.7554750000", \
                        "0.1363090000, 0.1469280000, 0.1684350000, 0.2085030000, 0.2821820000, 0.4455590000, 0.8185900000", \
                        "0.1949290000, 0.2116890000, 0.2445570000, 0.3067860000, 0.4142580000, 0.5919470000, 0.9644920000", \
                        "0.2605050000, 0.2864210000, 0.3390770000, 0.4374240000, 0.6061910000, 0.8778130000, 1.3032400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0442044000, 0.0519885000, 0.0697871000, 0.1106342000, 0.2046530000, 0.4212810000, 0.9192390000", \
                        "0.0440833000, 0.0518979000, 0.0697505000, 0.1105947000, 0.2046520000, 0.4211190000, 0.9191850000", \
                        "0.0432970000, 0.0514030000, 0.0695360000, 0.1106110000, 0.2046950000, 0.4212590000, 0.9191920000", \
                        "0.0497600000, 0.0561550000, 0.0721110000, 0.1108010000, 0.2045970000, 0.4212210000, 0.9192110000", \
                        "0.0756710000, 0.0834670000, 0.0999860000, 0.1322810000, 0.2120960000, 0.4212540000, 0.9191640000", \
                        "0.1226610000, 0.1343880000, 0.1578870000, 0.2013590000, 0.2788820000, 0.4495210000, 0.9192300000", \
                        "0.2071000000, 0.2262200000, 0.2628100000, 0.3281100000, 0.4372400000, 0.6207800000, 1.0004900000");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1371880000, 0.1519710000, 0.1855680000, 0.2619530000, 0.4360090000, 0.8372870000, 1.7594700000", \
                        "0.1424800000, 0.1573670000, 0.1911560000, 0.2678310000, 0.4425160000, 0.8420700000, 1.7642800000", \
                        "0.1560800000, 0.1710710000, 0.2050750000, 0.2821390000, 0.4574530000, 0.8584400000, 1.7807700000", \
                        "0.1886660000, 0.2036050000, 0.2376740000, 0.3149390000, 0.4907420000, 0.8927210000, 1.8153400000", \
                        "0.2578250000, 0.2727930000, 0.3067260000, 0.3838830000, 0.5598420000, 0.9622740000, 1.8853300000", \
                        "0.3857210000, 0.4052680000, 0.4471920000, 0.5326310000, 0.7096790000, 1.1123600000, 2.0359300000", \
                        "0.6008500000, 0.6308750000, 0.6924890000, 0.8117950000, 1.0342500000, 1.4536100000, 2.3783700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0981490000, 0.1177470000, 0.1626330000, 0.2653930000, 0.5008730000, 1.0414790000, 2.2839110000", \
                        "0.0981630000, 0.1177570000, 0.1626410000, 0.2653990000, 0.5008580000, 1.0414910000, 2.2839330000", \
                        "0.0981850000, 0.1177850000, 0.1626630000, 0.2654170000, 0.5008850000, 1.0414700000, 2.2839250000", \
                        "0.0983160000, 0.1178750000, 0.1626900000, 0.2654670000, 0.5009250000, 1.0415130000, 2.2839460000", \
                        "0.1035430000, 0.1217030000, 0.1646980000, 0.2657280000, 0.5010200000, 1.0415100000, 2.2839400000", \
                        "0.1372980000, 0.1566680000, 0.1970190000, 0.2869970000, 0.5067100000, 1.0414500000, 2.2839100000", \
                        "0.2193600000, 0.2421100000, 0.2902100000, 0.3881500000, 0.5882900000, 1.0699400000, 2.2839100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0557815000, 0.0625180000, 0.0773336000, 0.1097610000, 0.1815520000, 0.3450330000, 0.7178970000", \
                        "0.0609810000, 0.0677221000, 0.0825514000, 0.1149710000, 0.1869830000, 0.3491420000, 0.7220120000", \
                        "0.0717959000, 0.0785500000, 0.0934241000, 0.1260010000, 0.1982550000, 0.3609260000, 0.7337920000", \
                        "0.0951009000, 0.1020990000, 0.1169200000, 0.1495200000, 0.2218990000, 0.3851940000, 0.7581250000", \
                        "0.1365130000, 0.1455140000, 0.1641940000, 0.2014590000, 0.2758430000, 0.4395450000, 0.8127120000", \
                        "0.1995020000, 0.2132710000, 0.2404580000, 0.2925710000, 0.3875150000, 0.5638840000, 0.9380960000", \
                        "0.2777740000, 0.2997150000, 0.3442340000, 0.4274820000, 0.5705240000, 0.8076690000, 1.2245000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0439619000, 0.0517972000, 0.0696855000, 0.1105857000, 0.2045840000, 0.4212330000, 0.9192470000", \
                        "0.0439121000, 0.0517545000, 0.0696644000, 0.1105880000, 0.2046530000, 0.4212460000, 0.9192340000", \
                        "0.0436680000, 0.0516030000, 0.0696160000, 0.1106120000, 0.2046550000, 0.4212760000, 0.9192220000", \
                        "0.0469420000, 0.0543180000, 0.0711140000, 0.1109700000, 0.2047340000, 0.4211550000, 0.9192310000", \
                        "0.0640250000, 0.0718610000, 0.0880200000, 0.1233240000, 0.2097320000, 0.4211350000, 0.9192320000", \
                        "0.1012790000, 0.1103170000, 0.1296180000, 0.1695290000, 0.2512850000, 0.4403260000, 0.9198100000", \
                        "0.1741700000, 0.1879500000, 0.2154900000, 0.2677400000, 0.3637000000, 0.5509300000, 0.9738300000");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1068410000, 0.1220910000, 0.1564210000, 0.2336770000, 0.4087640000, 0.8104220000, 1.7327700000", \
                        "0.1100360000, 0.1254020000, 0.1600320000, 0.2378500000, 0.4136760000, 0.8142870000, 1.7369000000", \
                        "0.1204020000, 0.1357530000, 0.1704770000, 0.2487340000, 0.4254650000, 0.8275690000, 1.7506100000", \
                        "0.1490910000, 0.1642270000, 0.1986920000, 0.2767780000, 0.4539670000, 0.8574600000, 1.7813200000", \
                        "0.2201120000, 0.2357640000, 0.2689650000, 0.3463130000, 0.5229330000, 0.9267800000, 1.8515200000", \
                        "0.3463100000, 0.3708160000, 0.4196850000, 0.5114300000, 0.6874650000, 1.0899300000, 2.0144800000", \
                        "0.5478690000, 0.5862910000, 0.6640820000, 0.8087780000, 1.0556600000, 1.4728200000, 2.3946100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0980382000, 0.1176810000, 0.1626120000, 0.2653910000, 0.5008760000, 1.0414800000, 2.2839390000", \
                        "0.0980100000, 0.1176650000, 0.1626140000, 0.2653940000, 0.5008600000, 1.0415020000, 2.2839390000", \
                        "0.0979100000, 0.1176150000, 0.1626120000, 0.2654050000, 0.5008960000, 1.0415030000, 2.2839450000", \
                        "0.0968930000, 0.1171040000, 0.1624470000, 0.2654400000, 0.5009320000, 1.0414960000, 2.2839340000", \
                        "0.1141260000, 0.1304720000, 0.1690230000, 0.2658400000, 0.5009670000, 1.0414810000, 2.2839100000", \
                        "0.1743430000, 0.1931420000, 0.2326860000, 0.3088270000, 0.5110900000, 1.0414800000, 2.2839200000", \
                        "0.2806700000, 0.3094300000, 0.3654800000, 0.4669400000, 0.6448200000, 1.0827000000, 2.2839300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0225869000, 0.0259403000, 0.0334376000, 0.0503036000, 0.0887874000, 0.1780320000, 0.3828820000", \
                        "0.0278758000, 0.0313052000, 0.0389519000, 0.0560182000, 0.0946305000, 0.1832320000, 0.3880280000", \
                        "0.0398801000, 0.0438356000, 0.0516336000, 0.0689024000, 0.1078060000, 0.1964980000, 0.4013950000", \
                        "0.0582403000, 0.0646918000, 0.0769809000, 0.0983340000, 0.1375810000, 0.2267890000, 0.4316970000", \
                        "0.0827842000, 0.0933401000, 0.1135010000, 0.1482850000, 0.2038190000, 0.2958360000, 0.5007020000", \
                        "0.1105230000, 0.1282010000, 0.1616560000, 0.2187680000, 0.3090150000, 0.4452570000, 0.6599010000", \
                        "0.1266910000, 0.1562120000, 0.2119930000, 0.3071920000, 0.4560110000, 0.6771950000, 1.0004000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0201289000, 0.0250240000, 0.0358994000, 0.0594690000, 0.1115772000, 0.2305100000, 0.5031970000", \
                        "0.0201562000, 0.0250387000, 0.0359005000, 0.0594793000, 0.1115336000, 0.2303090000, 0.5032640000", \
                        "0.0238867000, 0.0276372000, 0.0370810000, 0.0594930000, 0.1115520000, 0.2305410000, 0.5032150000", \
                        "0.0410850000, 0.0441720000, 0.0508880000, 0.0675080000, 0.1135780000, 0.2303560000, 0.5032540000", \
                        "0.0736140000, 0.0775260000, 0.0860050000, 0.1043410000, 0.1390950000, 0.2365080000, 0.5031780000", \
                        "0.1318030000, 0.1378190000, 0.1499840000, 0.1746940000, 0.2207340000, 0.3024030000, 0.5210350000", \
                        "0.2387600000, 0.2471400000, 0.2655400000, 0.3027700000, 0.3707900000, 0.4871400000, 0.6807100000");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0088134313, 0.0088554334, 0.0088982609, 0.0089245360, 0.0087205551, 0.0081279054, 0.0064813311", \
                        "0.0086599649, 0.0087213815, 0.0087971123, 0.0088381589, 0.0087259464, 0.0081583175, 0.0064962112", \
                        "0.0084474281, 0.0085432959, 0.0086093533, 0.0087150945, 0.0086269891, 0.0080622773, 0.0064295646", \
                        "0.0083471384, 0.0083838225, 0.0084610710, 0.0085127667, 0.0084797789, 0.0079673948, 0.0063993223", \
                        "0.0082005333, 0.0082220398, 0.0082718337, 0.0083384606, 0.0083417248, 0.0079476015, 0.0064819496", \
                        "0.0081883301, 0.0081419381, 0.0082194764, 0.0082207760, 0.0082801784, 0.0079083873, 0.0066846265", \
                        "0.0081808530, 0.0081487981, 0.0081943188, 0.0082176549, 0.0082273926, 0.0080916566, 0.0070025324");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0018065332, 0.0018535838, 0.0018445348, 0.0019411135, 0.0020328285, 0.0021418211, 0.0022370817", \
                        "0.0016990706, 0.0016940882, 0.0014927943, 0.0018656148, 0.0019690478, 0.0020330907, 0.0021394374", \
                        "0.0016190839, 0.0016029204, 0.0017208074, 0.0017672002, 0.0018705056, 0.0019632842, 0.0020709714", \
                        "0.0013711024, 0.0014104796, 0.0014569089, 0.0016444738, 0.0017788509, 0.0019019251, 0.0020208726", \
                        "0.0012484674, 0.0012852726, 0.0013627079, 0.0014873994, 0.0016550343, 0.0018293684, 0.0019668846", \
                        "0.0012030335, 0.0012454950, 0.0012648061, 0.0013950242, 0.0015135480, 0.0017726533, 0.0018740203", \
                        "0.0015207333, 0.0015368418, 0.0015100174, 0.0015131110, 0.0015798918, 0.0016891582, 0.0018900120");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0106172831, 0.0106216930, 0.0106187156, 0.0106043313, 0.0103371974, 0.0097697931, 0.0081429870", \
                        "0.0105355023, 0.0105474218, 0.0105529654, 0.0105197631, 0.0103549927, 0.0097368876, 0.0080881665", \
                        "0.0104204833, 0.0104703250, 0.0104604906, 0.0104679176, 0.0102915379, 0.0096757479, 0.0080344921", \
                        "0.0103810919, 0.0103998718, 0.0104287493, 0.0103868094, 0.0102380888, 0.0096374378, 0.0080341560", \
                        "0.0102729545, 0.0102862353, 0.0103150954, 0.0103321822, 0.0102380402, 0.0097254645, 0.0081768827", \
                        "0.0102775040, 0.0102387926, 0.0103079823, 0.0102876021, 0.0103116171, 0.0098333141, 0.0084958781", \
                        "0.0102697353, 0.0102477376, 0.0102994597, 0.0103343579, 0.0103408645, 0.0101601544, 0.0089661340");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0017673830, 0.0018403228, 0.0017201239, 0.0019298024, 0.0020132675, 0.0021199573, 0.0022155430", \
                        "0.0017239806, 0.0017659247, 0.0015205076, 0.0018494452, 0.0019430461, 0.0020121138, 0.0021164023", \
                        "0.0016787816, 0.0010760141, 0.0016991473, 0.0017688858, 0.0018473957, 0.0019444452, 0.0020490078", \
                        "0.0014458733, 0.0014795305, 0.0015083035, 0.0016784621, 0.0017785802, 0.0019011529, 0.0020072269", \
                        "0.0013554128, 0.0013797289, 0.0014593425, 0.0015556599, 0.0016980411, 0.0018407265, 0.0019586801", \
                        "0.0012788709, 0.0013098481, 0.0013468931, 0.0014714855, 0.0015752765, 0.0018041925, 0.0018786396", \
                        "0.0013810496, 0.0013990799, 0.0014116340, 0.0014595801, 0.0015716368, 0.0017015020, 0.0018918571");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "!A1&!A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0065781166, 0.0066369567, 0.0067114611, 0.0067788145, 0.0068033164, 0.0068057285, 0.0066920542", \
                        "0.0063863397, 0.0064559828, 0.0065552906, 0.0066692122, 0.0067363668, 0.0067861088, 0.0066817449", \
                        "0.0061902496, 0.0062881974, 0.0063342516, 0.0065068301, 0.0066305941, 0.0066285643, 0.0065641025", \
                        "0.0061386478, 0.0061744593, 0.0062411340, 0.0063121291, 0.0064622972, 0.0065735540, 0.0065579267", \
                        "0.0060721398, 0.0060868192, 0.0061015467, 0.0061742358, 0.0062881264, 0.0064268571, 0.0064751910", \
                        "0.0062000947, 0.0061716293, 0.0061852025, 0.0061514956, 0.0062375529, 0.0062537746, 0.0063901981", \
                        "0.0066361832, 0.0065842200, 0.0065387877, 0.0064601186, 0.0063612630, 0.0063320110, 0.0062762377");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0000910258, -0.0000868722, 0.0002472342, 0.0000350451, 0.0000808965, 0.0000820927, 0.0000793888", \
                        "-0.0002012811, -0.0001428855, -0.0000271257, 0.0000291792, 0.0000576929, 0.0000874400, 0.0001122829", \
                        "-0.0003757227, -0.0003350550, -0.0001546870, -0.0000478025, 0.0000492301, 0.0000883027, 0.0001170543", \
                        "-0.0006473772, -0.0005738970, -0.0004481401, -0.0002207600, -0.0000418285, 0.0000596123, 0.0001207450", \
                        "-0.0007367670, -0.0006968429, -0.0006095395, -0.0004327630, -0.0002287540, -0.0000392054, 0.0000751638", \
                        "-0.0006956847, -0.0006618790, -0.0006646941, -0.0005707141, -0.0004504671, -0.0001725636, -0.0000628757", \
                        "-0.0002322354, -0.0002541854, -0.0003273678, -0.0003942740, -0.0003973745, -0.0003261127, -0.0001265885");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "!A1&A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0065766439, 0.0066325736, 0.0066975128, 0.0067203868, 0.0065550817, 0.0059675313, 0.0043340948", \
                        "0.0063854934, 0.0064514741, 0.0065416568, 0.0066135103, 0.0065005138, 0.0059620272, 0.0043396560", \
                        "0.0061886759, 0.0062851071, 0.0063242239, 0.0064570904, 0.0064077436, 0.0058432501, 0.0042626732", \
                        "0.0061366389, 0.0061680948, 0.0062317814, 0.0062727318, 0.0062638331, 0.0058169033, 0.0043006252", \
                        "0.0060642362, 0.0060750512, 0.0061020465, 0.0061515562, 0.0061322983, 0.0057505957, 0.0043257233", \
                        "0.0061846233, 0.0061611326, 0.0061720052, 0.0061360296, 0.0061444609, 0.0057350436, 0.0044823550", \
                        "0.0066065353, 0.0065583738, 0.0065134985, 0.0064404088, 0.0063248729, 0.0060461720, 0.0048277233");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0000533461, 0.0001821557, -0.0000183273, 0.0000551965, 0.0000990169, 0.0001006480, 0.0000997492", \
                        "-0.0001395374, -0.0000910000, 0.0000436479, 0.0000646535, 0.0000977319, 0.0001342512, 0.0001548181", \
                        "-0.0003126273, -0.0003245391, -0.0000893155, 0.0000168053, 0.0001120637, 0.0001518657, 0.0001806161", \
                        "-0.0005818550, -0.0004867924, -0.0003538682, -0.0001247198, 0.0000511952, 0.0001496446, 0.0002060567", \
                        "-0.0006855327, -0.0006361009, -0.0005334348, -0.0003367716, -0.0001211842, 0.0000656825, 0.0001748276", \
                        "-0.0006765325, -0.0006361013, -0.0006276489, -0.0005035850, -0.0003417920, -0.0000620750, 0.0000479833", \
                        "-0.0002405323, -0.0002604618, -0.0003268777, -0.0003762107, -0.0003501623, -0.0002299412, -0.0000159034");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "A1&!A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0087977427, 0.0088299860, 0.0088718574, 0.0088793831, 0.0087092646, 0.0081233327, 0.0065074114", \
                        "0.0086541882, 0.0086951716, 0.0087488777, 0.0087905484, 0.0086601860, 0.0081209517, 0.0065140206", \
                        "0.0084589895, 0.0085422685, 0.0085556729, 0.0086570385, 0.0085802828, 0.0080073273, 0.0064379462", \
                        "0.0083642971, 0.0083974608, 0.0084553260, 0.0084835359, 0.0084522809, 0.0079902170, 0.0064788777", \
                        "0.0082549570, 0.0082703082, 0.0083065058, 0.0083583337, 0.0083315567, 0.0079382681, 0.0065145710", \
                        "0.0083494062, 0.0083367853, 0.0083552493, 0.0083384554, 0.0083545647, 0.0079415479, 0.0066860077", \
                        "0.0087513501, 0.0087174739, 0.0086882068, 0.0086360939, 0.0085453531, 0.0082780596, 0.0070578500");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0000519014, 0.0001788994, -0.0000159990, 0.0000563048, 0.0001002962, 0.0001009495, 0.0001005943", \
                        "-0.0001555519, -0.0001022226, 0.0000364386, 0.0000658657, 0.0000965766, 0.0001350050, 0.0001554659", \
                        "-0.0003101453, -0.0003073069, -0.0000891517, 0.0000167280, 0.0001119528, 0.0001534833, 0.0001812325", \
                        "-0.0005821228, -0.0004918539, -0.0003530276, -0.0001263980, 0.0000518514, 0.0001493668, 0.0002063004", \
                        "-0.0007155530, -0.0006625567, -0.0005505305, -0.0003462373, -0.0001202378, 0.0000648777, 0.0001748781", \
                        "-0.0006591256, -0.0006367506, -0.0006176192, -0.0005012010, -0.0003493362, -0.0000625522, 0.0000481282", \
                        "-0.0002493452, -0.0002658281, -0.0003312219, -0.0003781817, -0.0003491203, -0.0002309606, -0.0000159854");
                }
            }
        }
    }
}
