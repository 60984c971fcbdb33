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
            capacitance : 0.0064510278;
            rise_capacitance : 0.0064152778;
            fall_capacitance : 0.0064867778;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("GJ") {
            direction : "input";
            capacitance : 0.0043184389;
            rise_capacitance : 0.0043084111;
            fall_capacitance : 0.0043284667;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("PJ") {
            direction : "input";
            capacitance : 0.0035937417;
            rise_capacitance : 0.0036054278;
            fall_capacitance : 0.0035820556;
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
                    values("0.0446150000, 0.0491149000, 0.0592424000, 0.0822580000, 0.1421690000, 0.2796050000, 0.5950380000", \
                        "0.0485289000, 0.0530323000, 0.0632244000, 0.0862066000, 0.1461780000, 0.2831990000, 0.5984850000", \
                        "0.0602790000, 0.0646433000, 0.0746723000, 0.0976124000, 0.1572810000, 0.2950910000, 0.6107260000", \
                        "0.0892460000, 0.0941940000, 0.1044790000, 0.1259480000, 0.1843250000, 0.3227580000, 0.6387680000", \
                        "0.1343180000, 0.1418580000, 0.1572800000, 0.1876730000, 0.2488030000, 0.3859800000, 0.7021600000", \
                        "0.2016140000, 0.2130160000, 0.2364870000, 0.2828260000, 0.3724800000, 0.5341670000, 0.8485410000", \
                        "0.3015830000, 0.3181590000, 0.3533290000, 0.4229720000, 0.5558320000, 0.8010690000, 1.1889000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0535923000, 0.0598093000, 0.0748062000, 0.1135312000, 0.1997877000, 0.3924450000, 0.8292040000", \
                        "0.0533680000, 0.0596564000, 0.0746079000, 0.1135305000, 0.1998710000, 0.3923080000, 0.8291560000", \
                        "0.0525780000, 0.0585350000, 0.0736780000, 0.1130280000, 0.1997730000, 0.3924380000, 0.8291920000", \
                        "0.0639930000, 0.0690060000, 0.0820500000, 0.1152120000, 0.1984840000, 0.3921240000, 0.8291660000", \
                        "0.0871400000, 0.0948230000, 0.1128250000, 0.1443710000, 0.2117400000, 0.3910580000, 0.8291280000", \
                        "0.1346560000, 0.1418620000, 0.1619140000, 0.2034070000, 0.2822710000, 0.4310940000, 0.8304700000", \
                        "0.2147500000, 0.2271500000, 0.2555500000, 0.3129100000, 0.4152600000, 0.5946300000, 0.9340300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0434004000, 0.0478818000, 0.0574695000, 0.0776815000, 0.1215120000, 0.2216080000, 0.4504450000", \
                        "0.0465895000, 0.0511272000, 0.0610312000, 0.0820640000, 0.1269570000, 0.2269890000, 0.4562830000", \
                        "0.0559378000, 0.0602949000, 0.0700638000, 0.0914204000, 0.1374070000, 0.2382800000, 0.4674450000", \
                        "0.0766246000, 0.0821125000, 0.0934278000, 0.1149490000, 0.1611560000, 0.2633760000, 0.4933450000", \
                        "0.1032350000, 0.1113950000, 0.1284530000, 0.1611200000, 0.2180890000, 0.3213070000, 0.5522930000", \
                        "0.1345690000, 0.1467070000, 0.1723730000, 0.2217670000, 0.3086480000, 0.4516130000, 0.6897740000", \
                        "0.1628910000, 0.1812040000, 0.2193690000, 0.2933510000, 0.4256980000, 0.6441850000, 0.9870510000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0386045000, 0.0436125000, 0.0550118000, 0.0807910000, 0.1392606000, 0.2722880000, 0.5765650000", \
                        "0.0385587000, 0.0435757000, 0.0549968000, 0.0808205000, 0.1392470000, 0.2724720000, 0.5765300000", \
                        "0.0385200000, 0.0432490000, 0.0547590000, 0.0807370000, 0.1392280000, 0.2723140000, 0.5765770000", \
                        "0.0519490000, 0.0549380000, 0.0630880000, 0.0843030000, 0.1390210000, 0.2722680000, 0.5764920000", \
                        "0.0870930000, 0.0914020000, 0.1007220000, 0.1201910000, 0.1608670000, 0.2760930000, 0.5765220000", \
                        "0.1453310000, 0.1516570000, 0.1656140000, 0.1934830000, 0.2454050000, 0.3398860000, 0.5921840000", \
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
                    values("0.0740465000, 0.0797810000, 0.0923743000, 0.1198220000, 0.1803690000, 0.3177890000, 0.6332590000", \
                        "0.0791614000, 0.0849697000, 0.0977565000, 0.1255300000, 0.1863700000, 0.3232880000, 0.6386660000", \
                        "0.0921366000, 0.0979099000, 0.1107010000, 0.1387040000, 0.2001350000, 0.3379190000, 0.6533600000", \
                        "0.1218950000, 0.1275240000, 0.1400850000, 0.1678570000, 0.2294440000, 0.3678930000, 0.6837170000", \
                        "0.1772620000, 0.1840750000, 0.1993420000, 0.2302470000, 0.2927850000, 0.4314100000, 0.7476040000", \
                        "0.2660960000, 0.2770160000, 0.2991320000, 0.3426590000, 0.4237780000, 0.5744590000, 0.8914870000", \
                        "0.3980580000, 0.4156820000, 0.4524150000, 0.5233010000, 0.6487020000, 0.8585090000, 1.2199200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0607706000, 0.0676015000, 0.0833709000, 0.1195780000, 0.2025500000, 0.3928360000, 0.8291980000", \
                        "0.0609641000, 0.0677730000, 0.0834990000, 0.1196390000, 0.2025840000, 0.3926950000, 0.8291480000", \
                        "0.0609890000, 0.0677810000, 0.0835220000, 0.1196770000, 0.2026160000, 0.3928480000, 0.8291650000", \
                        "0.0617420000, 0.0683450000, 0.0837700000, 0.1196530000, 0.2026560000, 0.3927460000, 0.8292240000", \
                        "0.0789600000, 0.0844420000, 0.0972490000, 0.1291200000, 0.2064030000, 0.3928840000, 0.8292020000", \
                        "0.1215530000, 0.1276710000, 0.1428080000, 0.1751360000, 0.2455430000, 0.4110020000, 0.8299300000", \
                        "0.2124700000, 0.2208300000, 0.2394200000, 0.2792400000, 0.3600300000, 0.5219100000, 0.8865100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0740599000, 0.0787013000, 0.0890779000, 0.1119120000, 0.1621500000, 0.2738480000, 0.5266280000", \
                        "0.0779561000, 0.0826096000, 0.0930086000, 0.1159600000, 0.1662500000, 0.2774120000, 0.5302550000", \
                        "0.0879424000, 0.0926230000, 0.1030310000, 0.1260600000, 0.1765690000, 0.2882510000, 0.5408800000", \
                        "0.1127640000, 0.1172030000, 0.1274050000, 0.1501980000, 0.2007560000, 0.3129490000, 0.5656840000", \
                        "0.1622890000, 0.1685900000, 0.1809560000, 0.2067740000, 0.2577850000, 0.3694330000, 0.6222540000", \
                        "0.2263860000, 0.2349170000, 0.2539360000, 0.2928020000, 0.3669130000, 0.5004770000, 0.7531250000", \
                        "0.2931610000, 0.3053870000, 0.3339300000, 0.3916240000, 0.5039010000, 0.7057750000, 1.0444800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0689645000, 0.0746335000, 0.0875099000, 0.1166194000, 0.1824700000, 0.3331150000, 0.6785370000", \
                        "0.0689408000, 0.0746160000, 0.0874948000, 0.1165860000, 0.1825440000, 0.3329390000, 0.6786090000", \
                        "0.0682820000, 0.0740300000, 0.0870560000, 0.1163150000, 0.1824440000, 0.3330600000, 0.6786130000", \
                        "0.0708060000, 0.0759730000, 0.0877680000, 0.1155490000, 0.1816230000, 0.3327990000, 0.6785660000", \
                        "0.0980430000, 0.1033490000, 0.1142470000, 0.1369510000, 0.1925590000, 0.3329070000, 0.6784430000", \
                        "0.1484470000, 0.1561350000, 0.1713750000, 0.2033220000, 0.2635290000, 0.3822310000, 0.6876700000", \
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
                    values("0.0756149000, 0.0804952000, 0.0913006000, 0.1149300000, 0.1667780000, 0.2834050000, 0.5503920000", \
                        "0.0811930000, 0.0861058000, 0.0970037000, 0.1207940000, 0.1728620000, 0.2888480000, 0.5556000000", \
                        "0.0946455000, 0.0995693000, 0.1104930000, 0.1344240000, 0.1868440000, 0.3037060000, 0.5704440000", \
                        "0.1241850000, 0.1290190000, 0.1398360000, 0.1636850000, 0.2162250000, 0.3335640000, 0.6004830000", \
                        "0.1795200000, 0.1856180000, 0.1984130000, 0.2251290000, 0.2789650000, 0.3965290000, 0.6636130000", \
                        "0.2699870000, 0.2784660000, 0.2970310000, 0.3342700000, 0.4048220000, 0.5369920000, 0.8055380000", \
                        "0.4038550000, 0.4180380000, 0.4477800000, 0.5071790000, 0.6161400000, 0.8027380000, 1.1238900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0622753000, 0.0680606000, 0.0814244000, 0.1121218000, 0.1823290000, 0.3433490000, 0.7129120000", \
                        "0.0623690000, 0.0681466000, 0.0815100000, 0.1121910000, 0.1824350000, 0.3434140000, 0.7129090000", \
                        "0.0622690000, 0.0680630000, 0.0814530000, 0.1121420000, 0.1823900000, 0.3433970000, 0.7129800000", \
                        "0.0630350000, 0.0685950000, 0.0815870000, 0.1120640000, 0.1824470000, 0.3433530000, 0.7129750000", \
                        "0.0796480000, 0.0846070000, 0.0960410000, 0.1227040000, 0.1871700000, 0.3435660000, 0.7129780000", \
                        "0.1206820000, 0.1262350000, 0.1387220000, 0.1678430000, 0.2290270000, 0.3671330000, 0.7160600000", \
                        "0.2076400000, 0.2150500000, 0.2319100000, 0.2676900000, 0.3396600000, 0.4820300000, 0.7875600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0890999000, 0.0938464000, 0.1044230000, 0.1275830000, 0.1781650000, 0.2900500000, 0.5427630000", \
                        "0.0931388000, 0.0979077000, 0.1085350000, 0.1317830000, 0.1823300000, 0.2937030000, 0.5459640000", \
                        "0.1017650000, 0.1065630000, 0.1172390000, 0.1406790000, 0.1916570000, 0.3035090000, 0.5565010000", \
                        "0.1211360000, 0.1260350000, 0.1367070000, 0.1600910000, 0.2114260000, 0.3239670000, 0.5769480000", \
                        "0.1609630000, 0.1662340000, 0.1784920000, 0.2035950000, 0.2563390000, 0.3694400000, 0.6230010000", \
                        "0.2210260000, 0.2293990000, 0.2449350000, 0.2785740000, 0.3442460000, 0.4711660000, 0.7282720000", \
                        "0.2907090000, 0.3017010000, 0.3259120000, 0.3763310000, 0.4731370000, 0.6472890000, 0.9558850000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0717129000, 0.0773319000, 0.0900722000, 0.1187997000, 0.1839390000, 0.3336470000, 0.6787160000", \
                        "0.0717164000, 0.0773409000, 0.0900847000, 0.1188110000, 0.1838930000, 0.3334850000, 0.6786770000", \
                        "0.0713920000, 0.0770310000, 0.0898340000, 0.1186850000, 0.1838160000, 0.3335090000, 0.6787370000", \
                        "0.0719790000, 0.0774510000, 0.0898390000, 0.1180640000, 0.1835310000, 0.3334820000, 0.6787140000", \
                        "0.0871490000, 0.0920340000, 0.1037230000, 0.1290810000, 0.1892570000, 0.3339840000, 0.6786740000", \
                        "0.1255720000, 0.1317700000, 0.1449390000, 0.1726730000, 0.2313820000, 0.3617020000, 0.6853250000", \
                        "0.1997500000, 0.2085200000, 0.2271800000, 0.2643800000, 0.3370600000, 0.4769100000, 0.7697200000");
                }
            }
            internal_power () {
                related_pin : "GI";
                when : "!PI&!GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0206112202, 0.0207101204, 0.0208426334, 0.0209548320, 0.0210319614, 0.0210213688, 0.0209912880", \
                        "0.0202915054, 0.0203974682, 0.0205711402, 0.0207577399, 0.0208340425, 0.0209838831, 0.0209977677", \
                        "0.0200065802, 0.0200908245, 0.0202448944, 0.0204713542, 0.0206557313, 0.0206373645, 0.0206190268", \
                        "0.0198836080, 0.0199242193, 0.0200066871, 0.0201645817, 0.0204101473, 0.0206130665, 0.0207731452", \
                        "0.0200298240, 0.0200303794, 0.0200579415, 0.0201595097, 0.0201770259, 0.0204638521, 0.0206970979", \
                        "0.0207788228, 0.0207328335, 0.0206421400, 0.0205440282, 0.0204636200, 0.0204586571, 0.0205963798", \
                        "0.0231145653, 0.0229712743, 0.0227102603, 0.0223057761, 0.0218019718, 0.0213132824, 0.0209871200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0043895386, -0.0041538820, -0.0037909476, -0.0034565562, -0.0031370621, -0.0030279710, -0.0028619735", \
                        "-0.0051281230, -0.0048758308, -0.0044272420, -0.0038288548, -0.0033558248, -0.0028896480, -0.0026647339", \
                        "-0.0059713586, -0.0057693024, -0.0053500535, -0.0046466017, -0.0037967749, -0.0032460535, -0.0028609981", \
                        "-0.0066514393, -0.0065384458, -0.0062684602, -0.0057039759, -0.0047918130, -0.0037956911, -0.0030755247", \
                        "-0.0069153614, -0.0068770775, -0.0067576675, -0.0064799003, -0.0058684475, -0.0048474774, -0.0037719947", \
                        "-0.0064350999, -0.0064519545, -0.0064793542, -0.0064778325, -0.0063208181, -0.0057818432, -0.0047795940", \
                        "-0.0043108357, -0.0044263404, -0.0046490047, -0.0049719078, -0.0053239003, -0.0055432277, -0.0053209132");
                }
            }
            internal_power () {
                related_pin : "GI";
                when : "!PI&GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0205752701, 0.0206639240, 0.0207753366, 0.0208352507, 0.0207170122, 0.0200200417, 0.0178766028", \
                        "0.0202543234, 0.0203545123, 0.0205087168, 0.0206490039, 0.0205774807, 0.0200147743, 0.0179391005", \
                        "0.0199696665, 0.0200487449, 0.0201908728, 0.0203755751, 0.0204164243, 0.0198159195, 0.0177704274", \
                        "0.0198427883, 0.0198796285, 0.0199638112, 0.0201042027, 0.0202095971, 0.0198346799, 0.0179941083", \
                        "0.0199836134, 0.0199886308, 0.0200157427, 0.0200307316, 0.0200694437, 0.0198407720, 0.0182196107", \
                        "0.0206646169, 0.0206163645, 0.0205476717, 0.0204537180, 0.0203361700, 0.0200707001, 0.0187399500", \
                        "0.0227831886, 0.0226531432, 0.0224217888, 0.0220626099, 0.0216073611, 0.0211026606, 0.0199870428");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0041067148, -0.0038609582, -0.0034911393, -0.0031866090, -0.0028893437, -0.0027728933, -0.0025371035", \
                        "-0.0046633196, -0.0043993896, -0.0039334011, -0.0033294071, -0.0028037702, -0.0023849089, -0.0020797948", \
                        "-0.0053943343, -0.0051683598, -0.0047128516, -0.0039619069, -0.0031189948, -0.0025487655, -0.0021787202", \
                        "-0.0061184704, -0.0059685855, -0.0056335542, -0.0049703555, -0.0039584532, -0.0029517811, -0.0022590609", \
                        "-0.0065742929, -0.0064989080, -0.0063168842, -0.0059174884, -0.0051042135, -0.0039251705, -0.0028341614", \
                        "-0.0063013378, -0.0063029495, -0.0062924498, -0.0062066039, -0.0058728963, -0.0050548267, -0.0038276280", \
                        "-0.0044125062, -0.0045140319, -0.0047074854, -0.0049770931, -0.0052292659, -0.0052364180, -0.0046603317");
                }
            }
            internal_power () {
                related_pin : "GI";
                when : "PI&!GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0248767451, 0.0249455812, 0.0250527127, 0.0251568782, 0.0252196867, 0.0250832602, 0.0245277408", \
                        "0.0246343290, 0.0247074145, 0.0248376144, 0.0249956808, 0.0250684059, 0.0250614331, 0.0245601943", \
                        "0.0243762855, 0.0244410561, 0.0245643944, 0.0247530119, 0.0249127079, 0.0248044627, 0.0243030606", \
                        "0.0242039748, 0.0242385756, 0.0243290300, 0.0244886633, 0.0247023747, 0.0247942523, 0.0244598856", \
                        "0.0242808347, 0.0242936211, 0.0243437727, 0.0243766675, 0.0245099543, 0.0246940660, 0.0244741079", \
                        "0.0248975998, 0.0248714397, 0.0248350112, 0.0247759199, 0.0247248673, 0.0247250809, 0.0245669575", \
                        "0.0269340227, 0.0268434701, 0.0266663114, 0.0263775817, 0.0259835757, 0.0255857593, 0.0251683056");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0042254771, -0.0039905214, -0.0036178321, -0.0032879369, -0.0029877617, -0.0028740569, -0.0026614112", \
                        "-0.0048566207, -0.0045931310, -0.0041288012, -0.0035293182, -0.0030220481, -0.0025776943, -0.0023093019", \
                        "-0.0056264396, -0.0054078487, -0.0049652630, -0.0042297603, -0.0033746352, -0.0028088374, -0.0024324057", \
                        "-0.0063318400, -0.0061923252, -0.0058887723, -0.0052646549, -0.0042730766, -0.0032662182, -0.0025557118", \
                        "-0.0067003270, -0.0066376331, -0.0064851416, -0.0061468657, -0.0054076387, -0.0042776006, -0.0031813307", \
                        "-0.0063608155, -0.0063391301, -0.0063644426, -0.0063082089, -0.0060470224, -0.0053423486, -0.0041968781", \
                        "-0.0043973477, -0.0044851556, -0.0046797784, -0.0049630481, -0.0052512294, -0.0053533028, -0.0049273259");
                }
            }
            internal_power () {
                related_pin : "PI";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0306123982, 0.0306507400, 0.0306732193, 0.0306467565, 0.0304647261, 0.0298689559, 0.0275440267", \
                        "0.0303977198, 0.0304521483, 0.0305355744, 0.0305667792, 0.0304439751, 0.0299650295, 0.0277728733", \
                        "0.0301538845, 0.0302076457, 0.0302927107, 0.0303929283, 0.0303626637, 0.0298452727, 0.0276013489", \
                        "0.0300080099, 0.0300378059, 0.0300964400, 0.0301730336, 0.0301876141, 0.0296920196, 0.0276345620", \
                        "0.0299841181, 0.0299918309, 0.0300018023, 0.0300336500, 0.0300657232, 0.0297100052, 0.0279153654", \
                        "0.0299644703, 0.0299882923, 0.0300004638, 0.0300354410, 0.0300367765, 0.0298469646, 0.0284510732", \
                        "0.0301808951, 0.0301773616, 0.0301513596, 0.0301348764, 0.0301351861, 0.0301009257, 0.0293431991");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0008994255, 0.0009270692, 0.0009871951, 0.0010075130, 0.0013937841, 0.0015272442, 0.0018769331", \
                        "0.0007266337, 0.0007631919, 0.0008188488, 0.0009672922, 0.0010442234, 0.0013260655, 0.0016245303", \
                        "0.0004832215, 0.0005258302, 0.0006138901, 0.0007626335, 0.0010255481, 0.0011262043, 0.0014182781", \
                        "0.0001777215, 0.0002258350, 0.0003218890, 0.0005051936, 0.0007918390, 0.0011228965, 0.0014563064", \
                        "-0.0000436665, -0.0000087050, 0.0000713417, 0.0002258715, 0.0005076369, 0.0009053766, 0.0013298146", \
                        "0.0001031666, 0.0001219916, 0.0001575864, 0.0002299495, 0.0004067102, 0.0007341982, 0.0011758478", \
                        "0.0013440285, 0.0013228980, 0.0012795262, 0.0012026332, 0.0011111516, 0.0010986856, 0.0012762261");
                }
            }
            internal_power () {
                related_pin : "GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0290411932, 0.0290590826, 0.0290727216, 0.0291381747, 0.0290910921, 0.0290217294, 0.0284315132", \
                        "0.0288909115, 0.0289185033, 0.0289670152, 0.0289918861, 0.0290485780, 0.0290465271, 0.0284602316", \
                        "0.0287307951, 0.0287642202, 0.0288186247, 0.0289061110, 0.0289712036, 0.0289282532, 0.0283035207", \
                        "0.0286348466, 0.0286581055, 0.0287069920, 0.0287803989, 0.0288723938, 0.0288498479, 0.0282967002", \
                        "0.0286438752, 0.0286527931, 0.0286516680, 0.0286886973, 0.0288123446, 0.0288278613, 0.0284268982", \
                        "0.0286585529, 0.0286850771, 0.0287033830, 0.0287438300, 0.0287875941, 0.0288366810, 0.0285991251", \
                        "0.0289994151, 0.0289975126, 0.0289717058, 0.0289515675, 0.0289522237, 0.0289826834, 0.0288855188");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0062802455, 0.0063043892, 0.0063649793, 0.0064084332, 0.0067399740, 0.0068937245, 0.0071608212", \
                        "0.0060391223, 0.0060757259, 0.0061493347, 0.0063146219, 0.0064285583, 0.0066452514, 0.0069052770", \
                        "0.0056986586, 0.0057457655, 0.0058414716, 0.0060080708, 0.0062638676, 0.0064824652, 0.0067532650", \
                        "0.0052724146, 0.0053233678, 0.0054323956, 0.0056363691, 0.0059290538, 0.0062969866, 0.0066409739", \
                        "0.0048954997, 0.0049465641, 0.0050521426, 0.0052127257, 0.0055217256, 0.0059739499, 0.0064273750", \
                        "0.0048416321, 0.0048583686, 0.0049095146, 0.0050072162, 0.0052326802, 0.0056243856, 0.0061375734", \
                        "0.0057121225, 0.0057003122, 0.0056809958, 0.0056488204, 0.0056426972, 0.0057443494, 0.0060428592");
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
                    values("0.0261815000, 0.0292789000, 0.0360329000, 0.0508070000, 0.0838739000, 0.1596200000, 0.3341220000", \
                        "0.0314067000, 0.0345025000, 0.0413314000, 0.0563005000, 0.0895440000, 0.1647550000, 0.3389020000", \
                        "0.0445389000, 0.0477447000, 0.0545219000, 0.0695589000, 0.1031040000, 0.1789250000, 0.3533620000", \
                        "0.0667897000, 0.0720594000, 0.0823035000, 0.1008370000, 0.1347110000, 0.2109350000, 0.3856910000", \
                        "0.1023670000, 0.1107690000, 0.1271150000, 0.1565160000, 0.2048740000, 0.2846770000, 0.4594800000", \
                        "0.1595910000, 0.1728130000, 0.1987970000, 0.2460360000, 0.3237260000, 0.4433170000, 0.6301080000", \
                        "0.2565990000, 0.2763440000, 0.3161250000, 0.3897060000, 0.5137900000, 0.7061660000, 0.9912580000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0195294000, 0.0234388000, 0.0324905000, 0.0534393000, 0.1016012000, 0.2119668000, 0.4653280000", \
                        "0.0196469000, 0.0235451000, 0.0325830000, 0.0534966000, 0.1014750000, 0.2119260000, 0.4652630000", \
                        "0.0236277000, 0.0265687000, 0.0341770000, 0.0537560000, 0.1016160000, 0.2120780000, 0.4653230000", \
                        "0.0382360000, 0.0412370000, 0.0480970000, 0.0627130000, 0.1041540000, 0.2118050000, 0.4651750000", \
                        "0.0635520000, 0.0686280000, 0.0777800000, 0.0968580000, 0.1302070000, 0.2197730000, 0.4651850000", \
                        "0.1057850000, 0.1134410000, 0.1294620000, 0.1573470000, 0.2044440000, 0.2848340000, 0.4869220000", \
                        "0.1777500000, 0.1902100000, 0.2150100000, 0.2611700000, 0.3365000000, 0.4530200000, 0.6422600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0333314000, 0.0373303000, 0.0462245000, 0.0661372000, 0.1118290000, 0.2181550000, 0.4641850000", \
                        "0.0365493000, 0.0406086000, 0.0496829000, 0.0699406000, 0.1159880000, 0.2220670000, 0.4682890000", \
                        "0.0461276000, 0.0501212000, 0.0591337000, 0.0795879000, 0.1261540000, 0.2329490000, 0.4790730000", \
                        "0.0617503000, 0.0678474000, 0.0803205000, 0.1036300000, 0.1500410000, 0.2573860000, 0.5038070000", \
                        "0.0797031000, 0.0891155000, 0.1080890000, 0.1435960000, 0.2046570000, 0.3135170000, 0.5599350000", \
                        "0.0937920000, 0.1081610000, 0.1370250000, 0.1912650000, 0.2844990000, 0.4361400000, 0.6901670000", \
                        "0.0875387000, 0.1086030000, 0.1516190000, 0.2329910000, 0.3749350000, 0.6060540000, 0.9678430000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0244106000, 0.0294352000, 0.0411787000, 0.0686870000, 0.1327846000, 0.2796740000, 0.6146670000", \
                        "0.0244530000, 0.0295034000, 0.0412450000, 0.0687394000, 0.1328356000, 0.2797830000, 0.6145880000", \
                        "0.0271959000, 0.0314700000, 0.0420590000, 0.0688160000, 0.1328750000, 0.2797440000, 0.6146120000", \
                        "0.0411430000, 0.0460390000, 0.0555400000, 0.0766750000, 0.1339160000, 0.2793310000, 0.6146290000", \
                        "0.0663610000, 0.0727720000, 0.0858710000, 0.1114490000, 0.1598210000, 0.2846410000, 0.6143470000", \
                        "0.1082090000, 0.1183620000, 0.1380230000, 0.1739250000, 0.2377310000, 0.3509720000, 0.6311240000", \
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
                    values("0.0286623000, 0.0316891000, 0.0384121000, 0.0533078000, 0.0867118000, 0.1631320000, 0.3389760000", \
                        "0.0341904000, 0.0372421000, 0.0440393000, 0.0590924000, 0.0926566000, 0.1682510000, 0.3437780000", \
                        "0.0478193000, 0.0508004000, 0.0575440000, 0.0726373000, 0.1064510000, 0.1828370000, 0.3584160000", \
                        "0.0739765000, 0.0784970000, 0.0875578000, 0.1045860000, 0.1382870000, 0.2151040000, 0.3908280000", \
                        "0.1161030000, 0.1231100000, 0.1372150000, 0.1641450000, 0.2100620000, 0.2890970000, 0.4647660000", \
                        "0.1840940000, 0.1950750000, 0.2176600000, 0.2603690000, 0.3335770000, 0.4496530000, 0.6354940000", \
                        "0.2983960000, 0.3150810000, 0.3492490000, 0.4155140000, 0.5316850000, 0.7177430000, 0.9988510000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0245728000, 0.0285575000, 0.0377550000, 0.0589973000, 0.1076265000, 0.2192900000, 0.4751230000", \
                        "0.0245161000, 0.0285157000, 0.0377648000, 0.0589991000, 0.1076948000, 0.2191880000, 0.4751450000", \
                        "0.0269627000, 0.0303430000, 0.0386170000, 0.0589890000, 0.1077340000, 0.2192560000, 0.4751430000", \
                        "0.0410240000, 0.0441820000, 0.0507250000, 0.0664480000, 0.1095570000, 0.2192440000, 0.4751710000", \
                        "0.0666260000, 0.0712240000, 0.0814910000, 0.0994980000, 0.1342310000, 0.2263650000, 0.4751250000", \
                        "0.1101390000, 0.1180440000, 0.1327360000, 0.1603200000, 0.2073340000, 0.2889470000, 0.4957240000", \
                        "0.1819400000, 0.1940800000, 0.2189900000, 0.2643400000, 0.3390000000, 0.4562500000, 0.6478600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0387506000, 0.0430689000, 0.0526141000, 0.0736347000, 0.1205670000, 0.2279460000, 0.4738720000", \
                        "0.0420526000, 0.0464734000, 0.0562443000, 0.0776787000, 0.1249370000, 0.2318980000, 0.4778090000", \
                        "0.0501325000, 0.0545568000, 0.0644035000, 0.0861140000, 0.1340480000, 0.2416890000, 0.4881500000", \
                        "0.0654366000, 0.0709417000, 0.0824432000, 0.1057220000, 0.1540840000, 0.2624620000, 0.5089750000", \
                        "0.0859722000, 0.0940428000, 0.1103290000, 0.1413170000, 0.1981850000, 0.3091240000, 0.5564810000", \
                        "0.1027550000, 0.1156340000, 0.1412410000, 0.1889740000, 0.2708040000, 0.4085870000, 0.6650670000", \
                        "0.0980146000, 0.1178280000, 0.1579220000, 0.2326710000, 0.3603620000, 0.5649970000, 0.8921350000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0268013000, 0.0321265000, 0.0443260000, 0.0721157000, 0.1355843000, 0.2810390000, 0.6148880000", \
                        "0.0268548000, 0.0321708000, 0.0443601000, 0.0721452000, 0.1356380000, 0.2809160000, 0.6149870000", \
                        "0.0278550000, 0.0328120000, 0.0444990000, 0.0722800000, 0.1357080000, 0.2809390000, 0.6149870000", \
                        "0.0364990000, 0.0409400000, 0.0514350000, 0.0757880000, 0.1364170000, 0.2810440000, 0.6149550000", \
                        "0.0566450000, 0.0621460000, 0.0736620000, 0.0983470000, 0.1514610000, 0.2845850000, 0.6149100000", \
                        "0.0956260000, 0.1035060000, 0.1188010000, 0.1484060000, 0.2060690000, 0.3257250000, 0.6262520000", \
                        "0.1661000000, 0.1769700000, 0.1988900000, 0.2415900000, 0.3179400000, 0.4547400000, 0.7293800000");
                }
            }
            internal_power () {
                related_pin : "PI";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0191566819, 0.0192822160, 0.0194349731, 0.0195639962, 0.0197179239, 0.0198072225, 0.0197827644", \
                        "0.0188652727, 0.0189903186, 0.0191942685, 0.0193981960, 0.0195048718, 0.0198193420, 0.0198939780", \
                        "0.0185918777, 0.0186830842, 0.0188566620, 0.0191143120, 0.0193438142, 0.0193929424, 0.0193723136", \
                        "0.0184940758, 0.0185372898, 0.0186183492, 0.0187729560, 0.0190556680, 0.0192988795, 0.0195079676", \
                        "0.0186676849, 0.0186558563, 0.0186715277, 0.0187818238, 0.0187773847, 0.0190970577, 0.0194014050", \
                        "0.0194395980, 0.0193825109, 0.0192609245, 0.0191368198, 0.0190464325, 0.0190349355, 0.0192348950", \
                        "0.0217212826, 0.0215592059, 0.0212587737, 0.0208208199, 0.0203019721, 0.0198220371, 0.0195289145");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0052773055, -0.0051703837, -0.0050071136, -0.0049344315, -0.0045496181, -0.0044912611, -0.0043179468", \
                        "-0.0056845632, -0.0055491493, -0.0053376566, -0.0050227313, -0.0048954590, -0.0046136971, -0.0044383429", \
                        "-0.0061289096, -0.0060104092, -0.0057791722, -0.0054188237, -0.0050017138, -0.0048651484, -0.0046619810", \
                        "-0.0064158754, -0.0063438155, -0.0061847080, -0.0058882932, -0.0054382162, -0.0049830302, -0.0046751519", \
                        "-0.0064156924, -0.0063928144, -0.0063323907, -0.0061718313, -0.0058586602, -0.0053836612, -0.0049139290", \
                        "-0.0059165524, -0.0059345466, -0.0059772962, -0.0059965380, -0.0059247841, -0.0056675002, -0.0052359181", \
                        "-0.0039695199, -0.0040964614, -0.0043216080, -0.0046373006, -0.0049716588, -0.0052075110, -0.0052060993");
                }
            }
            internal_power () {
                related_pin : "PJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0143494795, 0.0143880427, 0.0144331134, 0.0144744420, 0.0145550102, 0.0145638856, 0.0146110120", \
                        "0.0141226725, 0.0141779111, 0.0142649651, 0.0143428869, 0.0143369219, 0.0145569459, 0.0146053747", \
                        "0.0138647508, 0.0139206118, 0.0140169639, 0.0141589457, 0.0142576486, 0.0141603414, 0.0141299058", \
                        "0.0137430138, 0.0137731041, 0.0138313780, 0.0139171449, 0.0140878656, 0.0142208621, 0.0143535035", \
                        "0.0138925174, 0.0138694444, 0.0138787230, 0.0139659416, 0.0139126806, 0.0141390424, 0.0143436118", \
                        "0.0145956713, 0.0145510444, 0.0144277311, 0.0143221181, 0.0142313253, 0.0141841090, 0.0143030198", \
                        "0.0167437660, 0.0166395045, 0.0163946622, 0.0160121400, 0.0155324443, 0.0150517255, 0.0147203986");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0000864749, 0.0001591337, 0.0002665432, 0.0003427064, 0.0004637036, 0.0005040850, 0.0005566023", \
                        "-0.0003023134, -0.0001994034, -0.0000346304, 0.0001796668, 0.0003084641, 0.0003657145, 0.0004753171", \
                        "-0.0007460234, -0.0006480319, -0.0004582435, -0.0001734725, 0.0000938092, 0.0002856452, 0.0004043533", \
                        "-0.0010888997, -0.0010233688, -0.0008849723, -0.0006335332, -0.0002745152, 0.0000431816, 0.0002935012", \
                        "-0.0012636856, -0.0012058532, -0.0011445347, -0.0009702238, -0.0007025637, -0.0003010590, 0.0000584142", \
                        "-0.0010660740, -0.0010603419, -0.0010590946, -0.0010223065, -0.0009006623, -0.0006486902, -0.0002777189", \
                        "0.0003272839, 0.0002130410, 0.0000489205, -0.0001838615, -0.0004038683, -0.0005018259, -0.0004095000");
                }
            }
        }
    }
}
