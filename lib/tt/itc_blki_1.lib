/* itc_blki_1__tt_025C_1v80, written by python -m itty_carry.liberty from build/char/tt/itc_blki_1.json */
library ("itc_blki_1__tt_025C_1v80") {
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
    cell ("itc_blki_1") {
        area : 20.0192000000;
        cell_leakage_power : 0.0291081825;
        leakage_power () {
            when : "!GI&!PI&!GJ&!PJ";
            value : 0.0099646200;
        }
        leakage_power () {
            when : "!GI&!PI&!GJ&PJ";
            value : 0.0100758420;
        }
        leakage_power () {
            when : "!GI&!PI&GJ&!PJ";
            value : 0.0100734480;
        }
        leakage_power () {
            when : "!GI&!PI&GJ&PJ";
            value : 0.0101846700;
        }
        leakage_power () {
            when : "!GI&PI&!GJ&!PJ";
            value : 0.0202123800;
        }
        leakage_power () {
            when : "!GI&PI&!GJ&PJ";
            value : 0.0355411800;
        }
        leakage_power () {
            when : "!GI&PI&GJ&!PJ";
            value : 0.0430065000;
        }
        leakage_power () {
            when : "!GI&PI&GJ&PJ";
            value : 0.0583376400;
        }
        leakage_power () {
            when : "GI&!PI&!GJ&!PJ";
            value : 0.0271197000;
        }
        leakage_power () {
            when : "GI&!PI&!GJ&PJ";
            value : 0.0272298600;
        }
        leakage_power () {
            when : "GI&!PI&GJ&!PJ";
            value : 0.0271197000;
        }
        leakage_power () {
            when : "GI&!PI&GJ&PJ";
            value : 0.0272304000;
        }
        leakage_power () {
            when : "GI&PI&!GJ&!PJ";
            value : 0.0322461000;
        }
        leakage_power () {
            when : "GI&PI&!GJ&PJ";
            value : 0.0475749000;
        }
        leakage_power () {
            when : "GI&PI&GJ&!PJ";
            value : 0.0322428600;
        }
        leakage_power () {
            when : "GI&PI&GJ&PJ";
            value : 0.0475711200;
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
        pin ("GI") {
            direction : "input";
            capacitance : 0.0058252500;
            rise_capacitance : 0.0058233333;
            fall_capacitance : 0.0058271667;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("PI") {
            direction : "input";
            capacitance : 0.0064508056;
            rise_capacitance : 0.0064148333;
            fall_capacitance : 0.0064867778;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("GJ") {
            direction : "input";
            capacitance : 0.0043189972;
            rise_capacitance : 0.0043090889;
            fall_capacitance : 0.0043289056;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("PJ") {
            direction : "input";
            capacitance : 0.0035939000;
            rise_capacitance : 0.0036054444;
            fall_capacitance : 0.0035823556;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("GN") {
            direction : "output";
            function : "!(GI|(PI&GJ))";
            max_capacitance : 0.0741677000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GI";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0446150000, 0.0491149000, 0.0592424000, 0.0822580000, 0.1421690000, 0.2795920000, 0.5950380000", \
                        "0.0485289000, 0.0530323000, 0.0632244000, 0.0862066000, 0.1461780000, 0.2829130000, 0.5984850000", \
                        "0.0602790000, 0.0646433000, 0.0746723000, 0.0976124000, 0.1572810000, 0.2950500000, 0.6107260000", \
                        "0.0892460000, 0.0941940000, 0.1044790000, 0.1259480000, 0.1843250000, 0.3227620000, 0.6387680000", \
                        "0.1343380000, 0.1418930000, 0.1572590000, 0.1876750000, 0.2487980000, 0.3859800000, 0.7021600000", \
                        "0.2015990000, 0.2130530000, 0.2365110000, 0.2828290000, 0.3724800000, 0.5341670000, 0.8485410000", \
                        "0.3015830000, 0.3181590000, 0.3533290000, 0.4229720000, 0.5558320000, 0.8010690000, 1.1889000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0535923000, 0.0598093000, 0.0741050000, 0.1135312000, 0.1997877000, 0.3923230000, 0.8292040000", \
                        "0.0533680000, 0.0596564000, 0.0740545000, 0.1066963000, 0.1998710000, 0.3922960000, 0.8291560000", \
                        "0.0525780000, 0.0585350000, 0.0730660000, 0.1062480000, 0.1997730000, 0.3924380000, 0.8291920000", \
                        "0.0633170000, 0.0679590000, 0.0794790000, 0.1080520000, 0.1984840000, 0.3921240000, 0.8291660000", \
                        "0.0873060000, 0.0939860000, 0.1085290000, 0.1358530000, 0.2118260000, 0.3910580000, 0.8291280000", \
                        "0.1345820000, 0.1418090000, 0.1602950000, 0.1944830000, 0.2822710000, 0.4310940000, 0.8304700000", \
                        "0.2147500000, 0.2271500000, 0.2528400000, 0.3031500000, 0.4152600000, 0.5946300000, 0.9340300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0434004000, 0.0478818000, 0.0574695000, 0.0776815000, 0.1215120000, 0.2219420000, 0.4504450000", \
                        "0.0465895000, 0.0511272000, 0.0610312000, 0.0820640000, 0.1269570000, 0.2274010000, 0.4562830000", \
                        "0.0559378000, 0.0602949000, 0.0700638000, 0.0914204000, 0.1374070000, 0.2383470000, 0.4674450000", \
                        "0.0766246000, 0.0821125000, 0.0934278000, 0.1149490000, 0.1611560000, 0.2633770000, 0.4933450000", \
                        "0.1032080000, 0.1114160000, 0.1284330000, 0.1611210000, 0.2180550000, 0.3213070000, 0.5522930000", \
                        "0.1345440000, 0.1467320000, 0.1723260000, 0.2217680000, 0.3086480000, 0.4516130000, 0.6897740000", \
                        "0.1628910000, 0.1812040000, 0.2193690000, 0.2933510000, 0.4256980000, 0.6441850000, 0.9870510000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0283775000, 0.0331214000, 0.0440306000, 0.0690491000, 0.1392606000, 0.2723810000, 0.5765650000", \
                        "0.0283575000, 0.0331241000, 0.0440425000, 0.0690898000, 0.1265140000, 0.2587410000, 0.5765300000", \
                        "0.0283160000, 0.0328760000, 0.0438560000, 0.0689740000, 0.1265130000, 0.2587790000, 0.5765770000", \
                        "0.0406990000, 0.0441490000, 0.0519580000, 0.0724130000, 0.1265140000, 0.2588380000, 0.5625650000", \
                        "0.0871120000, 0.0730870000, 0.0840460000, 0.1058440000, 0.1473270000, 0.2621730000, 0.5624610000", \
                        "0.1453100000, 0.1516590000, 0.1655750000, 0.1934410000, 0.2454050000, 0.3252350000, 0.5777460000", \
                        "0.2420200000, 0.2517600000, 0.2725100000, 0.3148800000, 0.3939200000, 0.5286200000, 0.7546300000");
                }
            }
            timing () {
                related_pin : "PI";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0740465000, 0.0797810000, 0.0923743000, 0.1198220000, 0.1803690000, 0.3178820000, 0.6332590000", \
                        "0.0791614000, 0.0849697000, 0.0977565000, 0.1255300000, 0.1863700000, 0.3231130000, 0.6386660000", \
                        "0.0921366000, 0.0979099000, 0.1107010000, 0.1387040000, 0.2001350000, 0.3378710000, 0.6533600000", \
                        "0.1218950000, 0.1275240000, 0.1400850000, 0.1678570000, 0.2294440000, 0.3678960000, 0.6837170000", \
                        "0.1772570000, 0.1840550000, 0.1993450000, 0.2302580000, 0.2927810000, 0.4314100000, 0.7476040000", \
                        "0.2661080000, 0.2770220000, 0.2991420000, 0.3426680000, 0.4237780000, 0.5744590000, 0.8914870000", \
                        "0.3980580000, 0.4156820000, 0.4524150000, 0.5233010000, 0.6487020000, 0.8585090000, 1.2199200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0607706000, 0.0676015000, 0.0833709000, 0.1195780000, 0.2025500000, 0.3927510000, 0.8291980000", \
                        "0.0609641000, 0.0677730000, 0.0834990000, 0.1196390000, 0.2025840000, 0.3926880000, 0.8291480000", \
                        "0.0609890000, 0.0677810000, 0.0835220000, 0.1196770000, 0.2026160000, 0.3928480000, 0.8291650000", \
                        "0.0617420000, 0.0683450000, 0.0837700000, 0.1196530000, 0.2026560000, 0.3927460000, 0.8292240000", \
                        "0.0789740000, 0.0844810000, 0.0972920000, 0.1291680000, 0.2063170000, 0.3928840000, 0.8292020000", \
                        "0.1215650000, 0.1276610000, 0.1428000000, 0.1751270000, 0.2455430000, 0.4110020000, 0.8299300000", \
                        "0.2124700000, 0.2208300000, 0.2394200000, 0.2792400000, 0.3600300000, 0.5219100000, 0.8865100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0740599000, 0.0787013000, 0.0890779000, 0.1119120000, 0.1621500000, 0.2739200000, 0.5266280000", \
                        "0.0779561000, 0.0826096000, 0.0930086000, 0.1159600000, 0.1662500000, 0.2774840000, 0.5302550000", \
                        "0.0879424000, 0.0926230000, 0.1030310000, 0.1260600000, 0.1765690000, 0.2882670000, 0.5408800000", \
                        "0.1127640000, 0.1172030000, 0.1274050000, 0.1501980000, 0.2007560000, 0.3129520000, 0.5656840000", \
                        "0.1623370000, 0.1684850000, 0.1810130000, 0.2067660000, 0.2577850000, 0.3694330000, 0.6222540000", \
                        "0.2263020000, 0.2349680000, 0.2540000000, 0.2926990000, 0.3669130000, 0.5004770000, 0.7531250000", \
                        "0.2931610000, 0.3053870000, 0.3339300000, 0.3916240000, 0.5039010000, 0.7057750000, 1.0444800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0689645000, 0.0746335000, 0.0875099000, 0.1166194000, 0.1824700000, 0.3329400000, 0.6785370000", \
                        "0.0689408000, 0.0746160000, 0.0874948000, 0.1165860000, 0.1825440000, 0.3329440000, 0.6786090000", \
                        "0.0682820000, 0.0740300000, 0.0870560000, 0.1163150000, 0.1824440000, 0.3330610000, 0.6786130000", \
                        "0.0708060000, 0.0759730000, 0.0877680000, 0.1155490000, 0.1816230000, 0.3327990000, 0.6785660000", \
                        "0.0980820000, 0.1033050000, 0.1143440000, 0.1370120000, 0.1926550000, 0.3329070000, 0.6784430000", \
                        "0.1483530000, 0.1561950000, 0.1714360000, 0.2033530000, 0.2635290000, 0.3822310000, 0.6876700000", \
                        "0.2349700000, 0.2461900000, 0.2702500000, 0.3175200000, 0.4037500000, 0.5554300000, 0.8301500000");
                }
            }
            timing () {
                related_pin : "GJ";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0756149000, 0.0804952000, 0.0913006000, 0.1149300000, 0.1667780000, 0.2834830000, 0.5503920000", \
                        "0.0811930000, 0.0861058000, 0.0970037000, 0.1207940000, 0.1728620000, 0.2886320000, 0.5556000000", \
                        "0.0946455000, 0.0995693000, 0.1104930000, 0.1344240000, 0.1868440000, 0.3036850000, 0.5704440000", \
                        "0.1241850000, 0.1290190000, 0.1398360000, 0.1636850000, 0.2162250000, 0.3335790000, 0.6004830000", \
                        "0.1795380000, 0.1856150000, 0.1984270000, 0.2251320000, 0.2789600000, 0.3965290000, 0.6636130000", \
                        "0.2699660000, 0.2784860000, 0.2970520000, 0.3342780000, 0.4048220000, 0.5369920000, 0.8055380000", \
                        "0.4038550000, 0.4180380000, 0.4477800000, 0.5071790000, 0.6161400000, 0.8027380000, 1.1238900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0622753000, 0.0680606000, 0.0814244000, 0.1121218000, 0.1823290000, 0.3434500000, 0.7129120000", \
                        "0.0623690000, 0.0681466000, 0.0815100000, 0.1121910000, 0.1824350000, 0.3434190000, 0.7129090000", \
                        "0.0622690000, 0.0680630000, 0.0814530000, 0.1121420000, 0.1823900000, 0.3433950000, 0.7129800000", \
                        "0.0630350000, 0.0685950000, 0.0815870000, 0.1120640000, 0.1824470000, 0.3433520000, 0.7129750000", \
                        "0.0796320000, 0.0846070000, 0.0960430000, 0.1227010000, 0.1872300000, 0.3435660000, 0.7129780000", \
                        "0.1206470000, 0.1262720000, 0.1387860000, 0.1678640000, 0.2290270000, 0.3671330000, 0.7160600000", \
                        "0.2076400000, 0.2150500000, 0.2319100000, 0.2676900000, 0.3396600000, 0.4820300000, 0.7875600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0890999000, 0.0938464000, 0.1044230000, 0.1275830000, 0.1781650000, 0.2901520000, 0.5427630000", \
                        "0.0931388000, 0.0979077000, 0.1085350000, 0.1317830000, 0.1823300000, 0.2933280000, 0.5459640000", \
                        "0.1017650000, 0.1065630000, 0.1172390000, 0.1406790000, 0.1916570000, 0.3036270000, 0.5565010000", \
                        "0.1211360000, 0.1260350000, 0.1367070000, 0.1600910000, 0.2114260000, 0.3239960000, 0.5769480000", \
                        "0.1610070000, 0.1661780000, 0.1785370000, 0.2036220000, 0.2563380000, 0.3694400000, 0.6230010000", \
                        "0.2210260000, 0.2292760000, 0.2449010000, 0.2786260000, 0.3442460000, 0.4711660000, 0.7282720000", \
                        "0.2907090000, 0.3017010000, 0.3259120000, 0.3763310000, 0.4731370000, 0.6472890000, 0.9558850000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0717129000, 0.0773319000, 0.0900722000, 0.1187997000, 0.1839390000, 0.3335940000, 0.6787160000", \
                        "0.0717164000, 0.0773409000, 0.0900847000, 0.1188110000, 0.1838930000, 0.3335050000, 0.6786770000", \
                        "0.0713920000, 0.0770310000, 0.0898340000, 0.1186850000, 0.1838160000, 0.3335130000, 0.6787370000", \
                        "0.0719790000, 0.0774510000, 0.0898390000, 0.1180640000, 0.1835310000, 0.3334830000, 0.6787140000", \
                        "0.0871440000, 0.0919480000, 0.1037460000, 0.1290670000, 0.1892990000, 0.3339840000, 0.6786740000", \
                        "0.1256230000, 0.1317360000, 0.1448840000, 0.1726680000, 0.2313820000, 0.3617020000, 0.6853250000", \
                        "0.1997500000, 0.2085200000, 0.2271800000, 0.2643800000, 0.3370600000, 0.4769100000, 0.7697200000");
                }
            }
            internal_power () {
                related_pin : "GI";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0249002413, 0.0249707718, 0.0250797006, 0.0208878999, 0.0208744542, 0.0205332664, 0.0196413976", \
                        "0.0246565972, 0.0247336169, 0.0248666056, 0.0250362403, 0.0207264680, 0.0205304115, 0.0196854882", \
                        "0.0243967112, 0.0244634860, 0.0245915561, 0.0247916302, 0.0205530541, 0.0203258275, 0.0194738890", \
                        "0.0242214008, 0.0242575128, 0.0243519027, 0.0245253486, 0.0203216197, 0.0202962882, 0.0196090669", \
                        "0.0242923626, 0.0243067496, 0.0243597528, 0.0244008270, 0.0201439982, 0.0201893358, 0.0196439201", \
                        "0.0249018208, 0.0248814038, 0.0248444473, 0.0247895331, 0.0203615164, 0.0202623875, 0.0197938064", \
                        "0.0269359835, 0.0268486277, 0.0266700162, 0.0263851723, 0.0216098865, 0.0211420539, 0.0205075848");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0040976731, -0.0038618232, -0.0035105292, -0.0030693674, -0.0029864648, -0.0027708588, -0.0026757945", \
                        "-0.0046631311, -0.0043965995, -0.0039286028, -0.0033295072, -0.0028039875, -0.0023015745, -0.0023075849", \
                        "-0.0053943334, -0.0051684000, -0.0047118820, -0.0039639195, -0.0031189941, -0.0025584130, -0.0024324493", \
                        "-0.0061185628, -0.0059685524, -0.0056335264, -0.0049635077, -0.0039584925, -0.0029488127, -0.0022588051", \
                        "-0.0066970041, -0.0064985280, -0.0063169190, -0.0059161847, -0.0051086441, -0.0039253789, -0.0028337915", \
                        "-0.0063428509, -0.0063581097, -0.0063496183, -0.0063114987, -0.0060538593, -0.0050568750, -0.0038335779", \
                        "-0.0043824468, -0.0044982548, -0.0046693070, -0.0049652380, -0.0052632312, -0.0053636921, -0.0049289116");
                }
            }
            internal_power () {
                related_pin : "PI";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0306385193, 0.0306816082, 0.0307149742, 0.0307436539, 0.0306779939, 0.0304118061, 0.0294836913", \
                        "0.0304225597, 0.0304813684, 0.0305790952, 0.0306463962, 0.0306505368, 0.0306059694, 0.0297007063", \
                        "0.0301750872, 0.0302334098, 0.0303348610, 0.0304755218, 0.0305566758, 0.0305168354, 0.0294914261", \
                        "0.0300236633, 0.0300566028, 0.0301243216, 0.0302362466, 0.0303501068, 0.0302218968, 0.0294405973", \
                        "0.0299863203, 0.0300002795, 0.0300150554, 0.0300636537, 0.0301714165, 0.0301447129, 0.0295058904", \
                        "0.0299729678, 0.0299804210, 0.0300069264, 0.0300392430, 0.0300739587, 0.0300798381, 0.0296214221", \
                        "0.0301869660, 0.0301715855, 0.0301542215, 0.0301339127, 0.0301352572, 0.0301487044, 0.0299044934");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0009390765, 0.0009655269, 0.0010284907, 0.0010092791, 0.0014571791, 0.0016481788, 0.0019460671", \
                        "0.0007655571, 0.0008001465, 0.0008689446, 0.0010208536, 0.0011063740, 0.0013667248, 0.0016983051", \
                        "0.0005215852, 0.0005665566, 0.0006577852, 0.0008313939, 0.0010854715, 0.0012419080, 0.0014927072", \
                        "0.0002132746, 0.0002638536, 0.0003643457, 0.0005534272, 0.0008499677, 0.0011721216, 0.0015288196", \
                        "-0.0000118070, 0.0000243203, 0.0001096072, 0.0002722824, 0.0005506550, 0.0009690891, 0.0014003495", \
                        "0.0001280009, 0.0001469967, 0.0001870304, 0.0002665648, 0.0004534683, 0.0007923152, 0.0012440709", \
                        "0.0013634894, 0.0013422542, 0.0013022306, 0.0012316058, 0.0011507420, 0.0011499389, 0.0013370321");
                }
            }
            internal_power () {
                related_pin : "GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0290732035, 0.0290940751, 0.0291169613, 0.0291680470, 0.0291942428, 0.0291812353, 0.0290867173", \
                        "0.0289223979, 0.0289517012, 0.0290079376, 0.0290469451, 0.0291445953, 0.0292603631, 0.0291371731", \
                        "0.0287595228, 0.0287958259, 0.0288600151, 0.0289542212, 0.0290636215, 0.0291803603, 0.0289579958", \
                        "0.0286593316, 0.0286846472, 0.0287385144, 0.0288297657, 0.0289510220, 0.0289953184, 0.0289137883", \
                        "0.0286553744, 0.0286705752, 0.0286733503, 0.0287181848, 0.0288650634, 0.0289822984, 0.0289570215", \
                        "0.0286769281, 0.0286859538, 0.0287208423, 0.0287569730, 0.0288204844, 0.0289227133, 0.0289604407", \
                        "0.0290124695, 0.0289983358, 0.0289835295, 0.0289612996, 0.0289652140, 0.0290081977, 0.0290421569");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0063185411, 0.0063475330, 0.0064109663, 0.0064201430, 0.0067987161, 0.0069633166, 0.0072273293", \
                        "0.0060802176, 0.0061188380, 0.0061928782, 0.0063668218, 0.0064871218, 0.0066817686, 0.0069696552", \
                        "0.0057367417, 0.0057860273, 0.0058847590, 0.0060785759, 0.0063210158, 0.0065885283, 0.0068214727", \
                        "0.0053064721, 0.0053597150, 0.0054728637, 0.0056794149, 0.0059835116, 0.0063540966, 0.0067080657", \
                        "0.0049264553, 0.0049763934, 0.0050845605, 0.0052539769, 0.0055664820, 0.0060314675, 0.0064915224", \
                        "0.0048581200, 0.0048814154, 0.0049310265, 0.0050390621, 0.0052693287, 0.0056716260, 0.0061987189", \
                        "0.0057213891, 0.0057142083, 0.0056936396, 0.0056693435, 0.0056731714, 0.0057861569, 0.0060928199");
                }
            }
        }
        pin ("PN") {
            direction : "output";
            function : "!(PI&PJ)";
            max_capacitance : 0.0741677000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "PI";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0261815000, 0.0292789000, 0.0360329000, 0.0508070000, 0.0838739000, 0.1596810000, 0.3341220000", \
                        "0.0314067000, 0.0345025000, 0.0413314000, 0.0563005000, 0.0895440000, 0.1644200000, 0.3389020000", \
                        "0.0445389000, 0.0477447000, 0.0545219000, 0.0695589000, 0.1031040000, 0.1789010000, 0.3533620000", \
                        "0.0667897000, 0.0720594000, 0.0823035000, 0.1008370000, 0.1347110000, 0.2109390000, 0.3856910000", \
                        "0.1023830000, 0.1107870000, 0.1271000000, 0.1564980000, 0.2049020000, 0.2846770000, 0.4594800000", \
                        "0.1595930000, 0.1728280000, 0.1988050000, 0.2460300000, 0.3237260000, 0.4433170000, 0.6301080000", \
                        "0.2565990000, 0.2763440000, 0.3161250000, 0.3897060000, 0.5137900000, 0.7061660000, 0.9912580000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0195294000, 0.0234388000, 0.0324905000, 0.0534393000, 0.1016012000, 0.2121198000, 0.4653280000", \
                        "0.0196469000, 0.0235451000, 0.0325830000, 0.0534966000, 0.1014750000, 0.2119440000, 0.4652630000", \
                        "0.0236277000, 0.0265687000, 0.0341770000, 0.0537560000, 0.1016160000, 0.2120760000, 0.4653230000", \
                        "0.0382360000, 0.0412370000, 0.0480970000, 0.0627130000, 0.1041540000, 0.2118060000, 0.4651750000", \
                        "0.0634600000, 0.0685300000, 0.0776200000, 0.0968480000, 0.1302910000, 0.2197730000, 0.4651850000", \
                        "0.1058230000, 0.1134890000, 0.1294600000, 0.1572050000, 0.2044440000, 0.2848340000, 0.4869220000", \
                        "0.1777500000, 0.1902100000, 0.2150100000, 0.2611700000, 0.3365000000, 0.4530200000, 0.6422600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0333314000, 0.0373303000, 0.0462245000, 0.0661372000, 0.1118290000, 0.2182490000, 0.4641850000", \
                        "0.0365493000, 0.0406086000, 0.0496829000, 0.0699406000, 0.1159880000, 0.2221940000, 0.4682890000", \
                        "0.0461276000, 0.0501212000, 0.0591337000, 0.0795879000, 0.1261540000, 0.2329950000, 0.4790730000", \
                        "0.0617503000, 0.0678474000, 0.0803205000, 0.1036300000, 0.1500410000, 0.2573880000, 0.5038070000", \
                        "0.0797020000, 0.0891116000, 0.1080880000, 0.1436160000, 0.2046900000, 0.3135170000, 0.5599350000", \
                        "0.0938054000, 0.1081400000, 0.1370370000, 0.1912410000, 0.2844990000, 0.4361400000, 0.6901670000", \
                        "0.0875387000, 0.1086030000, 0.1516190000, 0.2329910000, 0.3749350000, 0.6060540000, 0.9678430000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0244106000, 0.0294352000, 0.0411787000, 0.0686870000, 0.1327846000, 0.2797120000, 0.6146670000", \
                        "0.0244530000, 0.0295034000, 0.0412450000, 0.0687394000, 0.1328356000, 0.2797850000, 0.6145880000", \
                        "0.0271959000, 0.0314700000, 0.0420590000, 0.0688160000, 0.1328750000, 0.2797440000, 0.6146120000", \
                        "0.0411430000, 0.0460390000, 0.0555400000, 0.0766750000, 0.1339160000, 0.2793320000, 0.6146290000", \
                        "0.0664350000, 0.0728640000, 0.0858960000, 0.1115710000, 0.1597830000, 0.2846410000, 0.6143470000", \
                        "0.1082070000, 0.1183850000, 0.1379910000, 0.1740040000, 0.2377310000, 0.3509720000, 0.6311240000", \
                        "0.1787700000, 0.1935200000, 0.2236300000, 0.2789900000, 0.3736000000, 0.5277800000, 0.7919400000");
                }
            }
            timing () {
                related_pin : "PJ";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0286623000, 0.0316891000, 0.0384121000, 0.0533078000, 0.0867118000, 0.1631870000, 0.3389760000", \
                        "0.0341904000, 0.0372421000, 0.0440393000, 0.0590924000, 0.0926566000, 0.1679820000, 0.3437780000", \
                        "0.0478193000, 0.0508004000, 0.0575440000, 0.0726373000, 0.1064510000, 0.1828120000, 0.3584160000", \
                        "0.0739765000, 0.0784970000, 0.0875578000, 0.1045860000, 0.1382870000, 0.2151080000, 0.3908280000", \
                        "0.1161500000, 0.1230630000, 0.1372280000, 0.1641870000, 0.2101310000, 0.2890970000, 0.4647660000", \
                        "0.1840620000, 0.1951040000, 0.2176790000, 0.2603870000, 0.3335770000, 0.4496530000, 0.6354940000", \
                        "0.2983960000, 0.3150810000, 0.3492490000, 0.4155140000, 0.5316850000, 0.7177430000, 0.9988510000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0245728000, 0.0285575000, 0.0377550000, 0.0589973000, 0.1076265000, 0.2191177000, 0.4751230000", \
                        "0.0245161000, 0.0285157000, 0.0377648000, 0.0589991000, 0.1076948000, 0.2191770000, 0.4751450000", \
                        "0.0269627000, 0.0303430000, 0.0386170000, 0.0589890000, 0.1077340000, 0.2192560000, 0.4751430000", \
                        "0.0410240000, 0.0441820000, 0.0507250000, 0.0664480000, 0.1095570000, 0.2192430000, 0.4751710000", \
                        "0.0666860000, 0.0712630000, 0.0815290000, 0.0994930000, 0.1342410000, 0.2263650000, 0.4751250000", \
                        "0.1101740000, 0.1181070000, 0.1326090000, 0.1604070000, 0.2073340000, 0.2889470000, 0.4957240000", \
                        "0.1819400000, 0.1940800000, 0.2189900000, 0.2643400000, 0.3390000000, 0.4562500000, 0.6478600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0387506000, 0.0430689000, 0.0526141000, 0.0736347000, 0.1205670000, 0.2279890000, 0.4738720000", \
                        "0.0420526000, 0.0464734000, 0.0562443000, 0.0776787000, 0.1249370000, 0.2316360000, 0.4778090000", \
                        "0.0501325000, 0.0545568000, 0.0644035000, 0.0861140000, 0.1340480000, 0.2419480000, 0.4881500000", \
                        "0.0654366000, 0.0709417000, 0.0824432000, 0.1057220000, 0.1540840000, 0.2624570000, 0.5089750000", \
                        "0.0859458000, 0.0940204000, 0.1103240000, 0.1412900000, 0.1981710000, 0.3091240000, 0.5564810000", \
                        "0.1027650000, 0.1156390000, 0.1412490000, 0.1889580000, 0.2708040000, 0.4085870000, 0.6650670000", \
                        "0.0980146000, 0.1178280000, 0.1579220000, 0.2326710000, 0.3603620000, 0.5649970000, 0.8921350000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0268013000, 0.0321265000, 0.0443260000, 0.0721157000, 0.1355843000, 0.2810260000, 0.6148880000", \
                        "0.0268548000, 0.0321708000, 0.0443601000, 0.0721452000, 0.1356380000, 0.2809330000, 0.6149870000", \
                        "0.0278550000, 0.0328120000, 0.0444990000, 0.0722800000, 0.1357080000, 0.2809470000, 0.6149870000", \
                        "0.0364990000, 0.0409400000, 0.0514350000, 0.0757880000, 0.1364170000, 0.2810450000, 0.6149550000", \
                        "0.0567630000, 0.0622420000, 0.0737190000, 0.0983040000, 0.1513660000, 0.2845850000, 0.6149100000", \
                        "0.0956220000, 0.1035420000, 0.1187430000, 0.1483480000, 0.2060690000, 0.3257250000, 0.6262520000", \
                        "0.1661000000, 0.1769700000, 0.1988900000, 0.2415900000, 0.3179400000, 0.4547400000, 0.7293800000");
                }
            }
            internal_power () {
                related_pin : "PI";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0191572864, 0.0192835595, 0.0194316239, 0.0195840819, 0.0197203582, 0.0197434565, 0.0197842820", \
                        "0.0188656080, 0.0189897726, 0.0191938807, 0.0193980700, 0.0195046120, 0.0198177467, 0.0199015764", \
                        "0.0185919674, 0.0186831917, 0.0188543411, 0.0191188115, 0.0193437995, 0.0194278810, 0.0193777835", \
                        "0.0184941223, 0.0185373303, 0.0186184687, 0.0187740711, 0.0190556643, 0.0192964438, 0.0195129042", \
                        "0.0186650564, 0.0186561590, 0.0186715202, 0.0187809886, 0.0187791726, 0.0190972074, 0.0194049827", \
                        "0.0194467527, 0.0193750661, 0.0192641966, 0.0191357141, 0.0190476723, 0.0190367298, 0.0192353473", \
                        "0.0217270447, 0.0215538258, 0.0212606438, 0.0208200730, 0.0203009497, 0.0198218219, 0.0195305731");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0052691425, -0.0051641127, -0.0050103615, -0.0049570275, -0.0045389607, -0.0044255012, -0.0043056662", \
                        "-0.0056652888, -0.0055392119, -0.0053237793, -0.0050122562, -0.0048830230, -0.0046177642, -0.0044261612", \
                        "-0.0061200265, -0.0060013322, -0.0057695154, -0.0054115632, -0.0049906372, -0.0047987150, -0.0046497901", \
                        "-0.0064062855, -0.0063340660, -0.0061746722, -0.0058758306, -0.0054269495, -0.0049978754, -0.0046611776", \
                        "-0.0064007091, -0.0063805664, -0.0063194731, -0.0061590959, -0.0058560880, -0.0053708975, -0.0049002953", \
                        "-0.0059011692, -0.0059204896, -0.0059610325, -0.0059809246, -0.0059085347, -0.0056536923, -0.0052203505", \
                        "-0.0039507400, -0.0040779280, -0.0043010048, -0.0046162747, -0.0049500353, -0.0051878965, -0.0051905470");
                }
            }
            internal_power () {
                related_pin : "PJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0143558773, 0.0143945998, 0.0144400668, 0.0144883082, 0.0145655523, 0.0145330753, 0.0146228813", \
                        "0.0141290215, 0.0141838691, 0.0142728876, 0.0143510890, 0.0143469530, 0.0145418011, 0.0146271305", \
                        "0.0138705871, 0.0139269361, 0.0140324797, 0.0141665625, 0.0142673633, 0.0141931008, 0.0141490818", \
                        "0.0137486482, 0.0137790265, 0.0138383771, 0.0139207147, 0.0140973845, 0.0142177065, 0.0143720640", \
                        "0.0138852792, 0.0138762968, 0.0138830413, 0.0139747617, 0.0139222621, 0.0141493225, 0.0143605449", \
                        "0.0146225036, 0.0145339922, 0.0144471588, 0.0143242306, 0.0142569063, 0.0142056504, 0.0143165469", \
                        "0.0167634486, 0.0166267569, 0.0164111010, 0.0160156431, 0.0155310143, 0.0150565984, 0.0147353858");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0000804299, 0.0001584807, 0.0002797508, 0.0003397655, 0.0004627610, 0.0005444004, 0.0005750565", \
                        "-0.0003031287, -0.0001990656, -0.0000399756, 0.0001796883, 0.0003085126, 0.0003771182, 0.0004734934", \
                        "-0.0007461839, -0.0006481576, -0.0004607233, -0.0001712501, 0.0000938542, 0.0003138885, 0.0004067691", \
                        "-0.0010891012, -0.0010233280, -0.0008848694, -0.0006360928, -0.0002744485, 0.0000671191, 0.0002953205", \
                        "-0.0012508623, -0.0012078791, -0.0011455703, -0.0009692419, -0.0007067103, -0.0003004094, 0.0000591111", \
                        "-0.0010738056, -0.0010513610, -0.0010709965, -0.0010204312, -0.0009148379, -0.0006582678, -0.0002740789", \
                        "0.0003233536, 0.0002191781, 0.0000408148, -0.0001825131, -0.0003961406, -0.0004981933, -0.0004104792");
                }
            }
        }
    }
}
