/* itc_sumx_1__tt_025C_1v80, written by python -m itty_carry.liberty from build/char/tt/itc_sumx_1.json */
library ("itc_sumx_1__tt_025C_1v80") {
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
    cell ("itc_sumx_1") {
        area : 11.2608000000;
        cell_leakage_power : 0.0159045480;
        leakage_power () {
            when : "!P&!C";
            value : 0.0125370900;
        }
        leakage_power () {
            when : "!P&C";
            value : 0.0145817640;
        }
        leakage_power () {
            when : "P&!C";
            value : 0.0187966800;
        }
        leakage_power () {
            when : "P&C";
            value : 0.0177026580;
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
        pin ("P") {
            direction : "input";
            capacitance : 0.0031246389;
            rise_capacitance : 0.0031083444;
            fall_capacitance : 0.0031409333;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0029241167;
            rise_capacitance : 0.0029267333;
            fall_capacitance : 0.0029215000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "(P^C)";
            max_capacitance : 0.0741677000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "P";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1413280000, 0.1585100000, 0.1968750000, 0.2834900000, 0.4835190000, 0.9491100000, 2.0355200000", \
                        "0.1461850000, 0.1634080000, 0.2019670000, 0.2889950000, 0.4890960000, 0.9545190000, 2.0411600000", \
                        "0.1550230000, 0.1723110000, 0.2112910000, 0.2993570000, 0.5006230000, 0.9686910000, 2.0555800000", \
                        "0.1715440000, 0.1891080000, 0.2287700000, 0.3181760000, 0.5242660000, 0.9986320000, 2.0861700000", \
                        "0.2286380000, 0.2471650000, 0.2875490000, 0.3786420000, 0.5864650000, 1.0615800000, 2.1500900000", \
                        "0.3375390000, 0.3635270000, 0.4166890000, 0.5206260000, 0.7298470000, 1.2050200000, 2.2944100000", \
                        "0.5086010000, 0.5500090000, 0.6321300000, 0.7826100000, 1.0473300000, 1.5373300000, 2.6276600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1235650000, 0.1467560000, 0.1997820000, 0.3211880000, 0.5997910000, 1.2335300000, 2.7210660000", \
                        "0.1235940000, 0.1467600000, 0.1997890000, 0.3211920000, 0.5998060000, 1.2335550000, 2.7210570000", \
                        "0.1234960000, 0.1467040000, 0.1997780000, 0.3211930000, 0.5998060000, 1.2335660000, 2.7210580000", \
                        "0.1230070000, 0.1464250000, 0.1997370000, 0.3212300000, 0.5868210000, 1.2335100000, 2.7210800000", \
                        "0.1161590000, 0.1370930000, 0.1868290000, 0.3059090000, 0.5868740000, 1.2335500000, 2.7210800000", \
                        "0.1632810000, 0.1841390000, 0.2297710000, 0.3322350000, 0.5928300000, 1.2335900000, 2.7210900000", \
                        "0.2635000000, 0.2895000000, 0.3440500000, 0.4540200000, 0.6814800000, 1.2580700000, 2.7211200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.2445290000, 0.2535140000, 0.2710650000, 0.3031060000, 0.3611590000, 0.4714550000, 0.7302730000", \
                        "0.2454030000, 0.2544160000, 0.2720350000, 0.3042610000, 0.3624300000, 0.4704330000, 0.7343980000", \
                        "0.2537180000, 0.2626630000, 0.2802280000, 0.3124960000, 0.3707190000, 0.4820350000, 0.7448890000", \
                        "0.2804850000, 0.2893440000, 0.3067660000, 0.3389360000, 0.3972880000, 0.5089010000, 0.7696500000", \
                        "0.3484770000, 0.3572170000, 0.3745210000, 0.4067260000, 0.4652360000, 0.5770220000, 0.8263720000", \
                        "0.4990810000, 0.5086050000, 0.5267560000, 0.5602520000, 0.6200070000, 0.7325850000, 0.9683130000", \
                        "0.7516850000, 0.7629230000, 0.7848330000, 0.8235670000, 0.8893010000, 1.0073400000, 1.2627800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0559830000, 0.0617010000, 0.0739850000, 0.1000010000, 0.1558260000, 0.2818860000, 0.9601560000", \
                        "0.0559950000, 0.0617190000, 0.0740230000, 0.1000520000, 0.1558920000, 0.2821000000, 0.9601340000", \
                        "0.0560300000, 0.0617640000, 0.0740750000, 0.1001530000, 0.1558020000, 0.2820630000, 0.9600760000", \
                        "0.0562640000, 0.0619560000, 0.0742830000, 0.1004030000, 0.1561020000, 0.2819040000, 0.9601210000", \
                        "0.0573260000, 0.0631000000, 0.0754050000, 0.1010580000, 0.1562900000, 0.2818250000, 0.9601440000", \
                        "0.0644800000, 0.0698500000, 0.0821000000, 0.1066000000, 0.1594100000, 0.2831600000, 0.5825600000", \
                        "0.0870500000, 0.0929600000, 0.1044300000, 0.1273300000, 0.1768500000, 0.2963900000, 1.0575200000");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1409840000, 0.1583890000, 0.1977350000, 0.2868720000, 0.4900840000, 0.9571620000, 2.0412400000", \
                        "0.1460180000, 0.1635070000, 0.2030350000, 0.2924640000, 0.4961220000, 0.9620990000, 2.0462900000", \
                        "0.1587450000, 0.1762650000, 0.2159150000, 0.3056520000, 0.5098020000, 0.9770550000, 2.0578200000", \
                        "0.1881490000, 0.2055970000, 0.2452170000, 0.3350630000, 0.5396200000, 1.0077100000, 2.0825800000", \
                        "0.2518020000, 0.2693790000, 0.3089570000, 0.3987200000, 0.6033750000, 1.0718700000, 2.1471700000", \
                        "0.3711670000, 0.3944510000, 0.4435250000, 0.5423620000, 0.7478420000, 1.2166800000, 2.2925100000", \
                        "0.5635020000, 0.5995910000, 0.6732490000, 0.8131900000, 1.0678600000, 1.5495500000, 2.6266300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1239580000, 0.1469770000, 0.1998370000, 0.3211890000, 0.5997850000, 1.2400570000, 2.7210740000", \
                        "0.1239790000, 0.1469750000, 0.1998360000, 0.3211930000, 0.5997940000, 1.2400120000, 2.7210740000", \
                        "0.1239910000, 0.1469840000, 0.1998360000, 0.3211940000, 0.5998180000, 1.2400120000, 2.7210650000", \
                        "0.1240910000, 0.1470560000, 0.1999040000, 0.3212520000, 0.5998460000, 1.2400490000, 2.7121610000", \
                        "0.1308520000, 0.1522170000, 0.2024000000, 0.3215040000, 0.5998340000, 1.2400380000, 2.7121700000", \
                        "0.1748970000, 0.1952370000, 0.2401770000, 0.3444190000, 0.6048100000, 1.2400500000, 2.7121600000", \
                        "0.2746100000, 0.3000500000, 0.3532200000, 0.4618800000, 0.6893000000, 1.2633800000, 2.7121800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.2534010000, 0.2622710000, 0.2797070000, 0.3117510000, 0.3700100000, 0.4809850000, 0.7352690000", \
                        "0.2568650000, 0.2657440000, 0.2832200000, 0.3154260000, 0.3737860000, 0.4832810000, 0.7390540000", \
                        "0.2676190000, 0.2764780000, 0.2939320000, 0.3261820000, 0.3845100000, 0.4960030000, 0.7493580000", \
                        "0.2932700000, 0.3021050000, 0.3195160000, 0.3517860000, 0.4103160000, 0.5222310000, 0.7698080000", \
                        "0.3517580000, 0.3606450000, 0.3779440000, 0.4102680000, 0.4689810000, 0.5809570000, 0.8172640000", \
                        "0.4762660000, 0.4856790000, 0.5039040000, 0.5375560000, 0.5977120000, 0.7105400000, 0.9465060000", \
                        "0.6987330000, 0.7093050000, 0.7300710000, 0.7677000000, 0.8335210000, 0.9521870000, 1.1917100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0559580000, 0.0616540000, 0.0738790000, 0.0997630000, 0.1555100000, 0.2818580000, 0.9601320000", \
                        "0.0559640000, 0.0616660000, 0.0739100000, 0.0998050000, 0.1555750000, 0.2815360000, 0.9601500000", \
                        "0.0559850000, 0.0617070000, 0.0739570000, 0.0998760000, 0.1556020000, 0.2818670000, 0.9601380000", \
                        "0.0562230000, 0.0618170000, 0.0741960000, 0.1000330000, 0.1556700000, 0.2817180000, 0.9601240000", \
                        "0.0574850000, 0.0626000000, 0.0748680000, 0.1008550000, 0.1560070000, 0.2815720000, 0.9601270000", \
                        "0.0622400000, 0.0689000000, 0.0801500000, 0.1056400000, 0.1591600000, 0.2829200000, 0.5824500000", \
                        "0.0765300000, 0.0834100000, 0.0951800000, 0.1212400000, 0.1740800000, 0.2951700000, 0.5891100000");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0086823915, 0.0086688910, 0.0085909074, 0.0083102069, 0.0078910509, 0.0101450335, 0.0085466599", \
                        "0.0086357092, 0.0086253684, 0.0085551104, 0.0083314289, 0.0078103402, 0.0101805026, 0.0085943733", \
                        "0.0084037811, 0.0083987738, 0.0083595722, 0.0081984894, 0.0078001830, 0.0100828932, 0.0085166594", \
                        "0.0079635610, 0.0079852346, 0.0079914404, 0.0079328390, 0.0105560305, 0.0099960635, 0.0084727035", \
                        "0.0105104044, 0.0105275217, 0.0105572551, 0.0105682103, 0.0104660181, 0.0099945295, 0.0085451316", \
                        "0.0105025972, 0.0105115510, 0.0105252430, 0.0105383246, 0.0104591550, 0.0100313692, 0.0086682454", \
                        "0.0105616228, 0.0105654500, 0.0105701956, 0.0105918904, 0.0105703900, 0.0102494196, 0.0090117648");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0146118010, 0.0150896555, 0.0155006806, 0.0157126053, 0.0157472980, 0.0156430590, 0.0021695719", \
                        "0.0144722759, 0.0149135126, 0.0153009260, 0.0154782838, 0.0155760825, 0.0154275574, 0.0020931734", \
                        "0.0143607324, 0.0147524099, 0.0150928940, 0.0152661221, 0.0153171806, 0.0153092099, 0.0020662123", \
                        "0.0143337414, 0.0146480833, 0.0149400189, 0.0151058293, 0.0151798477, 0.0151535948, 0.0020610983", \
                        "0.0144637406, 0.0146426233, 0.0148436765, 0.0150097772, 0.0151172078, 0.0151251231, 0.0020420261", \
                        "0.0146530994, 0.0147172969, 0.0148083065, 0.0149642018, 0.0151527525, 0.0152558546, 0.0152645909", \
                        "0.0151699511, 0.0151702881, 0.0151913432, 0.0153145550, 0.0155090664, 0.0156864887, 0.0020704369");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0128354789, 0.0128399014, 0.0128254591, 0.0127780442, 0.0125222594, 0.0119249931, 0.0055612549", \
                        "0.0127737805, 0.0127835564, 0.0127842594, 0.0127200480, 0.0125505476, 0.0119324986, 0.0054535585", \
                        "0.0127074781, 0.0127194398, 0.0127277693, 0.0126879141, 0.0124875273, 0.0118932593, 0.0052926426", \
                        "0.0126592391, 0.0126645875, 0.0126699303, 0.0126289347, 0.0124346110, 0.0118375009, 0.0103802833", \
                        "0.0126503429, 0.0126578840, 0.0126631936, 0.0126288507, 0.0124542505, 0.0119206108, 0.0104985701", \
                        "0.0126817380, 0.0126915506, 0.0126851210, 0.0126715524, 0.0125478746, 0.0120652190, 0.0106991335", \
                        "0.0127587137, 0.0127610004, 0.0127602808, 0.0127709652, 0.0127236705, 0.0123713223, 0.0111353277");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0145065652, 0.0150277003, 0.0154819537, 0.0157531492, 0.0158985408, 0.0159209460, 0.0014998748", \
                        "0.0144388343, 0.0149322824, 0.0153668850, 0.0156056525, 0.0158189073, 0.0157944220, 0.0013755330", \
                        "0.0143938966, 0.0148420773, 0.0152458443, 0.0154710821, 0.0155995790, 0.0157038642, 0.0013358169", \
                        "0.0144312266, 0.0147797233, 0.0151342737, 0.0153577490, 0.0155002741, 0.0155856301, 0.0013134362", \
                        "0.0146026698, 0.0148023194, 0.0150304542, 0.0152460459, 0.0154349791, 0.0155388575, 0.0012900091", \
                        "0.0148192703, 0.0148633919, 0.0149649934, 0.0151759930, 0.0154021231, 0.0155750517, 0.0156597725", \
                        "0.0150057006, 0.0150266345, 0.0150799206, 0.0152459981, 0.0154919723, 0.0157319697, 0.0158776821");
                }
            }
        }
    }
}
