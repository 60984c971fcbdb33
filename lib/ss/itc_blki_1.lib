/* itc_blki_1__ss_100C_1v60, written by python -m itty_carry.liberty from build/char/ss/itc_blki_1.json */
library ("itc_blki_1__ss_100C_1v60") {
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
    cell ("itc_blki_1") {
        area : 20.0192000000;
        cell_leakage_power : 0.0318352100;
        leakage_power () {
            when : "!GI&!PI&!GJ&!PJ";
            value : 0.0187878400;
        }
        leakage_power () {
            when : "!GI&!PI&!GJ&PJ";
            value : 0.0216608000;
        }
        leakage_power () {
            when : "!GI&!PI&GJ&!PJ";
            value : 0.0205296000;
        }
        leakage_power () {
            when : "!GI&!PI&GJ&PJ";
            value : 0.0234003200;
        }
        leakage_power () {
            when : "!GI&PI&!GJ&!PJ";
            value : 0.0381622400;
        }
        leakage_power () {
            when : "!GI&PI&!GJ&PJ";
            value : 0.0411241600;
        }
        leakage_power () {
            when : "!GI&PI&GJ&!PJ";
            value : 0.0559449600;
        }
        leakage_power () {
            when : "!GI&PI&GJ&PJ";
            value : 0.0589035200;
        }
        leakage_power () {
            when : "GI&!PI&!GJ&!PJ";
            value : 0.0237542400;
        }
        leakage_power () {
            when : "GI&!PI&!GJ&PJ";
            value : 0.0266257600;
        }
        leakage_power () {
            when : "GI&!PI&GJ&!PJ";
            value : 0.0237555200;
        }
        leakage_power () {
            when : "GI&!PI&GJ&PJ";
            value : 0.0266254400;
        }
        leakage_power () {
            when : "GI&PI&!GJ&!PJ";
            value : 0.0313859200;
        }
        leakage_power () {
            when : "GI&PI&!GJ&PJ";
            value : 0.0343486400;
        }
        leakage_power () {
            when : "GI&PI&GJ&!PJ";
            value : 0.0306977600;
        }
        leakage_power () {
            when : "GI&PI&GJ&PJ";
            value : 0.0336566400;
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
            capacitance : 0.0057365469;
            rise_capacitance : 0.0057368312;
            fall_capacitance : 0.0057362625;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("PI") {
            direction : "input";
            capacitance : 0.0063524687;
            rise_capacitance : 0.0063228125;
            fall_capacitance : 0.0063821250;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("GJ") {
            direction : "input";
            capacitance : 0.0042373031;
            rise_capacitance : 0.0042236313;
            fall_capacitance : 0.0042509750;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("PJ") {
            direction : "input";
            capacitance : 0.0035283281;
            rise_capacitance : 0.0035450062;
            fall_capacitance : 0.0035116500;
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
                    values("0.0626668000, 0.0689980000, 0.0832713000, 0.1153540000, 0.1965350000, 0.3851240000, 0.8177070000", \
                        "0.0665665000, 0.0729383000, 0.0873241000, 0.1196090000, 0.2005820000, 0.3882220000, 0.8209350000", \
                        "0.0783828000, 0.0847041000, 0.0990717000, 0.1314810000, 0.2121530000, 0.4008100000, 0.8336520000", \
                        "0.1097060000, 0.1153560000, 0.1288420000, 0.1606430000, 0.2404000000, 0.4299420000, 0.8631230000", \
                        "0.1699150000, 0.1782690000, 0.1961050000, 0.2306600000, 0.3063880000, 0.4960940000, 0.9296630000", \
                        "0.2589310000, 0.2724640000, 0.2999070000, 0.3540330000, 0.4544080000, 0.6486750000, 1.0820900000", \
                        "0.3822450000, 0.4033540000, 0.4476900000, 0.5342120000, 0.6881370000, 0.9740250000, 1.4351800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0749710000, 0.0834249000, 0.1027754000, 0.1465483000, 0.2683070000, 0.5247600000, 1.1085930000", \
                        "0.0749033000, 0.0833950000, 0.1027907000, 0.1466192000, 0.2682860000, 0.5246980000, 1.1086180000", \
                        "0.0738620000, 0.0825520000, 0.1022860000, 0.1464020000, 0.2682140000, 0.5247510000, 1.1086090000", \
                        "0.0765730000, 0.0840270000, 0.1017080000, 0.1440650000, 0.2674500000, 0.5246440000, 1.1086070000", \
                        "0.1055210000, 0.1137900000, 0.1259560000, 0.1594600000, 0.2692300000, 0.5238350000, 1.1086020000", \
                        "0.1566720000, 0.1658340000, 0.1851350000, 0.2258240000, 0.3268820000, 0.5390490000, 1.1083300000", \
                        "0.2606000000, 0.2743100000, 0.3028200000, 0.3570100000, 0.4566900000, 0.6910800000, 1.1577800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0707349000, 0.0778623000, 0.0931413000, 0.1257620000, 0.1973320000, 0.3611080000, 0.7349990000", \
                        "0.0738967000, 0.0812641000, 0.0972292000, 0.1310690000, 0.2039940000, 0.3677040000, 0.7418570000", \
                        "0.0834332000, 0.0907373000, 0.1069020000, 0.1417570000, 0.2164450000, 0.3811860000, 0.7559430000", \
                        "0.1104000000, 0.1172180000, 0.1327570000, 0.1674740000, 0.2434340000, 0.4103800000, 0.7866390000", \
                        "0.1639990000, 0.1739330000, 0.1944100000, 0.2329980000, 0.3081680000, 0.4765400000, 0.8547550000", \
                        "0.2454760000, 0.2609440000, 0.2926250000, 0.3528980000, 0.4577520000, 0.6330660000, 1.0122000000", \
                        "0.3676850000, 0.3920840000, 0.4424050000, 0.5377200000, 0.7027190000, 0.9678870000, 1.3818400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0497339000, 0.0575087000, 0.0753795000, 0.1384880000, 0.2350150000, 0.4542580000, 0.9556470000", \
                        "0.0497352000, 0.0575148000, 0.0753850000, 0.1164690000, 0.2110590000, 0.4288990000, 0.9298450000", \
                        "0.0495440000, 0.0573780000, 0.0752960000, 0.1164220000, 0.2110950000, 0.4287400000, 0.9298540000", \
                        "0.0518320000, 0.0587110000, 0.0752120000, 0.1162340000, 0.2109950000, 0.4288860000, 0.9298170000", \
                        "0.0818790000, 0.0878970000, 0.1007610000, 0.1304570000, 0.2135960000, 0.4287500000, 0.9298360000", \
                        "0.1814930000, 0.1885030000, 0.2038280000, 0.2057840000, 0.2730350000, 0.4467740000, 0.9297700000", \
                        "0.3135700000, 0.3240900000, 0.3469100000, 0.3936600000, 0.4818200000, 0.6104300000, 0.9903000000");
                }
            }
            timing () {
                related_pin : "PI";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1077080000, 0.1153670000, 0.1322840000, 0.1694480000, 0.2522310000, 0.4405610000, 0.8730630000", \
                        "0.1134080000, 0.1211840000, 0.1383240000, 0.1758120000, 0.2587780000, 0.4459730000, 0.8785880000", \
                        "0.1271290000, 0.1349590000, 0.1522600000, 0.1901080000, 0.2736210000, 0.4621110000, 0.8948390000", \
                        "0.1598140000, 0.1675140000, 0.1847330000, 0.2226520000, 0.3066450000, 0.4960690000, 0.9291170000", \
                        "0.2293330000, 0.2375490000, 0.2551500000, 0.2930090000, 0.3770560000, 0.5669290000, 1.0004500000", \
                        "0.3492280000, 0.3607450000, 0.3848860000, 0.4339130000, 0.5295750000, 0.7212340000, 1.1553600000", \
                        "0.5381200000, 0.5570910000, 0.5967740000, 0.6740990000, 0.8136790000, 1.0580400000, 1.5077800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0815760000, 0.0906300000, 0.1115440000, 0.1597350000, 0.2705220000, 0.5249750000, 1.1086150000", \
                        "0.0817440000, 0.0907720000, 0.1116430000, 0.1597740000, 0.2705050000, 0.5249280000, 1.1086080000", \
                        "0.0819020000, 0.0908960000, 0.1117460000, 0.1598190000, 0.2705790000, 0.5249550000, 1.1086130000", \
                        "0.0816930000, 0.0907670000, 0.1116420000, 0.1598150000, 0.2706220000, 0.5248870000, 1.1085520000", \
                        "0.0883780000, 0.0965940000, 0.1158700000, 0.1617450000, 0.2708850000, 0.5249720000, 1.1085940000", \
                        "0.1277750000, 0.1358950000, 0.1553830000, 0.1972180000, 0.2922290000, 0.5296100000, 1.1085800000", \
                        "0.2189200000, 0.2294400000, 0.2528200000, 0.3022700000, 0.4037800000, 0.6115400000, 1.1317900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1215260000, 0.1288830000, 0.1453500000, 0.1817040000, 0.2618040000, 0.4403930000, 0.8447850000", \
                        "0.1256660000, 0.1330350000, 0.1495390000, 0.1859900000, 0.2660960000, 0.4439020000, 0.8482970000", \
                        "0.1365430000, 0.1439450000, 0.1605190000, 0.1971030000, 0.2775070000, 0.4559630000, 0.8604050000", \
                        "0.1628850000, 0.1702170000, 0.1868230000, 0.2235990000, 0.3042900000, 0.4834590000, 0.8881280000", \
                        "0.2268940000, 0.2344240000, 0.2499560000, 0.2857100000, 0.3664190000, 0.5460070000, 0.9510050000", \
                        "0.3409480000, 0.3520960000, 0.3748260000, 0.4216790000, 0.5121650000, 0.6906640000, 1.0956500000", \
                        "0.5011090000, 0.5173210000, 0.5520740000, 0.6234610000, 0.7613520000, 1.0072500000, 1.4315300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1099215000, 0.1189716000, 0.1394595000, 0.1855900000, 0.2899230000, 0.5282780000, 1.0755630000", \
                        "0.1099350000, 0.1189800000, 0.1394690000, 0.1856040000, 0.2899750000, 0.5283410000, 1.0756100000", \
                        "0.1096950000, 0.1187790000, 0.1393120000, 0.1855420000, 0.2899820000, 0.5282870000, 1.0756090000", \
                        "0.1072540000, 0.1166500000, 0.1378510000, 0.1847180000, 0.2897170000, 0.5282360000, 1.0755900000", \
                        "0.1189140000, 0.1270210000, 0.1451840000, 0.1874140000, 0.2881550000, 0.5278070000, 1.0755800000", \
                        "0.1767830000, 0.1853740000, 0.2050420000, 0.2458030000, 0.3284200000, 0.5382280000, 1.0752400000", \
                        "0.2805700000, 0.2940700000, 0.3225600000, 0.3797000000, 0.4862200000, 0.6796700000, 1.1281100000");
                }
            }
            timing () {
                related_pin : "GJ";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1101940000, 0.1169170000, 0.1318250000, 0.1645160000, 0.2364330000, 0.3984950000, 0.7685680000", \
                        "0.1161790000, 0.1229350000, 0.1379160000, 0.1707320000, 0.2427860000, 0.4034250000, 0.7735020000", \
                        "0.1304680000, 0.1372580000, 0.1523210000, 0.1852980000, 0.2577090000, 0.4196610000, 0.7897870000", \
                        "0.1632130000, 0.1699560000, 0.1850190000, 0.2180680000, 0.2907390000, 0.4533910000, 0.8236480000", \
                        "0.2320020000, 0.2391590000, 0.2544020000, 0.2874060000, 0.3601580000, 0.5230930000, 0.8935440000", \
                        "0.3517630000, 0.3611600000, 0.3819660000, 0.4246780000, 0.5088060000, 0.6747610000, 1.0456900000", \
                        "0.5418920000, 0.5574990000, 0.5903830000, 0.6562810000, 0.7785870000, 0.9964480000, 1.3913700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0848610000, 0.0926170000, 0.1105350000, 0.1518030000, 0.2465530000, 0.4640760000, 0.9633540000", \
                        "0.0849430000, 0.0926930000, 0.1105970000, 0.1518360000, 0.2465750000, 0.4640900000, 0.9633990000", \
                        "0.0849500000, 0.0927100000, 0.1106000000, 0.1518860000, 0.2465880000, 0.4640320000, 0.9633870000", \
                        "0.0845760000, 0.0924030000, 0.1104060000, 0.1517410000, 0.2464630000, 0.4639470000, 0.9634260000", \
                        "0.0912790000, 0.0985630000, 0.1151220000, 0.1542680000, 0.2468710000, 0.4640670000, 0.9634250000", \
                        "0.1296070000, 0.1367400000, 0.1536420000, 0.1908030000, 0.2719070000, 0.4719500000, 0.9633700000", \
                        "0.2174400000, 0.2267000000, 0.2475000000, 0.2919900000, 0.3825000000, 0.5652400000, 0.9991700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1477740000, 0.1552070000, 0.1718070000, 0.2083320000, 0.2886160000, 0.4673980000, 0.8718250000", \
                        "0.1523890000, 0.1598470000, 0.1765030000, 0.2131760000, 0.2934780000, 0.4714860000, 0.8759140000", \
                        "0.1630620000, 0.1705740000, 0.1873320000, 0.2242190000, 0.3049220000, 0.4831820000, 0.8877070000", \
                        "0.1857000000, 0.1933100000, 0.2101450000, 0.2472800000, 0.3284770000, 0.5079970000, 0.9128090000", \
                        "0.2377050000, 0.2451680000, 0.2616920000, 0.2987950000, 0.3802760000, 0.5605390000, 0.9659910000", \
                        "0.3365110000, 0.3458430000, 0.3663040000, 0.4096640000, 0.4984080000, 0.6805380000, 1.0871400000", \
                        "0.4957150000, 0.5087950000, 0.5380080000, 0.5981990000, 0.7160220000, 0.9387720000, 1.3659300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1128860000, 0.1218080000, 0.1420090000, 0.1875850000, 0.2910360000, 0.5287260000, 1.0757470000", \
                        "0.1129160000, 0.1218430000, 0.1420400000, 0.1875940000, 0.2910760000, 0.5286850000, 1.0756920000", \
                        "0.1128660000, 0.1218010000, 0.1420050000, 0.1875990000, 0.2910540000, 0.5286400000, 1.0757290000", \
                        "0.1120970000, 0.1211570000, 0.1415550000, 0.1873480000, 0.2910160000, 0.5287190000, 1.0756860000", \
                        "0.1167400000, 0.1253830000, 0.1444050000, 0.1884610000, 0.2903990000, 0.5284790000, 1.0757560000", \
                        "0.1502630000, 0.1591380000, 0.1782350000, 0.2207660000, 0.3131360000, 0.5359610000, 1.0756500000", \
                        "0.2287800000, 0.2397200000, 0.2634100000, 0.3129400000, 0.4132900000, 0.6220200000, 1.1111600000");
                }
            }
            internal_power () {
                related_pin : "GI";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0198371745, 0.0198851596, 0.0199620812, 0.0200578650, 0.0164348556, 0.0161299545, 0.0154188382", \
                        "0.0197177690, 0.0197735365, 0.0198688069, 0.0199900696, 0.0163906085, 0.0161593687, 0.0154613185", \
                        "0.0195645768, 0.0196216941, 0.0197260192, 0.0198762181, 0.0163225459, 0.0160391801, 0.0153630040", \
                        "0.0194097298, 0.0194593642, 0.0195556681, 0.0197166244, 0.0162211112, 0.0160807859, 0.0154574714", \
                        "0.0193410022, 0.0193737599, 0.0194202091, 0.0195413854, 0.0160959046, 0.0160521197, 0.0155197733", \
                        "0.0194489575, 0.0194567641, 0.0194882917, 0.0195429890, 0.0160509168, 0.0160372075, 0.0156257392", \
                        "0.0199716360, 0.0199519615, 0.0199193459, 0.0198740268, 0.0198458704, 0.0161907248, 0.0158874570");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0027316985, -0.0025732068, -0.0023536630, -0.0022129664, -0.0020329073, -0.0018927927, -0.0018369390", \
                        "-0.0031319791, -0.0029345114, -0.0026062568, -0.0022028305, -0.0018942606, -0.0015749535, -0.0014636712", \
                        "-0.0037020644, -0.0035175510, -0.0031432631, -0.0025845066, -0.0020187641, -0.0016595527, -0.0014309948", \
                        "-0.0043735622, -0.0042319216, -0.0039008049, -0.0033307062, -0.0025473990, -0.0018569495, -0.0014174822", \
                        "-0.0049194184, -0.0048332972, -0.0046416686, -0.0042096605, -0.0034531885, -0.0025122545, -0.0017525350", \
                        "-0.0051550858, -0.0051310306, -0.0050665101, -0.0048156075, -0.0043539822, -0.0035087277, -0.0024739106", \
                        "-0.0047136673, -0.0047318976, -0.0047549220, -0.0047774684, -0.0047086612, -0.0042730041, -0.0034418088");
                }
            }
            internal_power () {
                related_pin : "PI";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0239791529, 0.0239960741, 0.0240017810, 0.0239768980, 0.0238976590, 0.0235881231, 0.0228643707", \
                        "0.0238843920, 0.0239146293, 0.0239581988, 0.0239672630, 0.0238919066, 0.0237786464, 0.0230631696", \
                        "0.0237353331, 0.0237755511, 0.0238366777, 0.0239054355, 0.0238852221, 0.0236714640, 0.0229788329", \
                        "0.0236201341, 0.0236490558, 0.0236992813, 0.0237845188, 0.0238253462, 0.0236590925, 0.0230069041", \
                        "0.0235848415, 0.0236035197, 0.0236359489, 0.0236878134, 0.0237420415, 0.0236310942, 0.0230488314", \
                        "0.0236382605, 0.0236466322, 0.0236633691, 0.0236767684, 0.0237072448, 0.0236500696, 0.0231764986", \
                        "0.0236441465, 0.0236477676, 0.0236604574, 0.0236784961, 0.0237172506, 0.0237209452, 0.0234258479");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0012334562, 0.0012807743, 0.0013895238, 0.0015244817, 0.0019069946, 0.0022299680, 0.0025686847", \
                        "0.0011209174, 0.0011769259, 0.0012873072, 0.0015022759, 0.0017048701, 0.0020435663, 0.0023785885", \
                        "0.0009716595, 0.0010355540, 0.0011735575, 0.0013501092, 0.0016465726, 0.0018902953, 0.0022439159", \
                        "0.0007636060, 0.0008239968, 0.0009510424, 0.0011749248, 0.0014970266, 0.0018618314, 0.0022424670", \
                        "0.0005263960, 0.0005892282, 0.0007138332, 0.0009342661, 0.0012844264, 0.0017139412, 0.0021453341", \
                        "0.0004863313, 0.0005262395, 0.0006089515, 0.0007794105, 0.0010767528, 0.0015166784, 0.0020058744", \
                        "0.0009117554, 0.0009258208, 0.0009563564, 0.0010259100, 0.0011735418, 0.0014575742, 0.0018848066");
                }
            }
            internal_power () {
                related_pin : "GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0228470475, 0.0228769007, 0.0229260748, 0.0230117201, 0.0230787682, 0.0231075078, 0.0230439945", \
                        "0.0227646690, 0.0227992424, 0.0228617075, 0.0229480591, 0.0230305518, 0.0231606197, 0.0230910629", \
                        "0.0226675875, 0.0227087262, 0.0227782730, 0.0228958896, 0.0229977462, 0.0230560164, 0.0229978336", \
                        "0.0225983860, 0.0226340634, 0.0227054821, 0.0228233994, 0.0229575512, 0.0230353367, 0.0229924067", \
                        "0.0225852965, 0.0226167115, 0.0226699829, 0.0227678607, 0.0229061656, 0.0230253688, 0.0230111071", \
                        "0.0226850988, 0.0227006376, 0.0227295219, 0.0227748730, 0.0228777725, 0.0230029690, 0.0230318844", \
                        "0.0227602879, 0.0227676444, 0.0227871579, 0.0228225590, 0.0228971075, 0.0230053162, 0.0230751979");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0053592016, 0.0054086774, 0.0055205683, 0.0056613961, 0.0060157068, 0.0062977000, 0.0065913331", \
                        "0.0052125882, 0.0052711991, 0.0053848633, 0.0055981409, 0.0058260845, 0.0061165045, 0.0064134592", \
                        "0.0050087776, 0.0050633403, 0.0051846241, 0.0054010434, 0.0057078322, 0.0059899060, 0.0063026996", \
                        "0.0047265804, 0.0047924010, 0.0049272245, 0.0051574726, 0.0054902290, 0.0058429624, 0.0061995338", \
                        "0.0044277613, 0.0044951214, 0.0046251260, 0.0048499931, 0.0051950688, 0.0056427311, 0.0060675285", \
                        "0.0043088661, 0.0043462244, 0.0044313148, 0.0046008529, 0.0049023173, 0.0053475664, 0.0058510011", \
                        "0.0045021552, 0.0045190329, 0.0045573995, 0.0046466118, 0.0048212701, 0.0051411609, 0.0056099741");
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
                    values("0.0347297000, 0.0387950000, 0.0477462000, 0.0675976000, 0.1125060000, 0.2153910000, 0.4521110000", \
                        "0.0402668000, 0.0444034000, 0.0535123000, 0.0736198000, 0.1186170000, 0.2202760000, 0.4570080000", \
                        "0.0542653000, 0.0583781000, 0.0675206000, 0.0878714000, 0.1332750000, 0.2360210000, 0.4728670000", \
                        "0.0839879000, 0.0896715000, 0.1008060000, 0.1214720000, 0.1670200000, 0.2705270000, 0.5075990000", \
                        "0.1319660000, 0.1414780000, 0.1598950000, 0.1925800000, 0.2457210000, 0.3495060000, 0.5867990000", \
                        "0.2077250000, 0.2236810000, 0.2551250000, 0.3103340000, 0.3987860000, 0.5314910000, 0.7694280000", \
                        "0.3252710000, 0.3519490000, 0.4043060000, 0.4977500000, 0.6474450000, 0.8696210000, 1.1883800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0273609000, 0.0325946000, 0.0446855000, 0.0725466000, 0.1364553000, 0.2832650000, 0.6202310000", \
                        "0.0274253000, 0.0326654000, 0.0447642000, 0.0726270000, 0.1364869000, 0.2833450000, 0.6201530000", \
                        "0.0284210000, 0.0331150000, 0.0448770000, 0.0726130000, 0.1366510000, 0.2832500000, 0.6202370000", \
                        "0.0421160000, 0.0451750000, 0.0534000000, 0.0760170000, 0.1367830000, 0.2831420000, 0.6202260000", \
                        "0.0724980000, 0.0774130000, 0.0875210000, 0.1065420000, 0.1517540000, 0.2840550000, 0.6201790000", \
                        "0.1257760000, 0.1335710000, 0.1492240000, 0.1779550000, 0.2271580000, 0.3271640000, 0.6239100000", \
                        "0.2184500000, 0.2323000000, 0.2593500000, 0.3071500000, 0.3835800000, 0.5052300000, 0.7324700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0522647000, 0.0585872000, 0.0727953000, 0.1049760000, 0.1793160000, 0.3511980000, 0.7473870000", \
                        "0.0554778000, 0.0619435000, 0.0764581000, 0.1091310000, 0.1837680000, 0.3552200000, 0.7515250000", \
                        "0.0653229000, 0.0718128000, 0.0864960000, 0.1196500000, 0.1950620000, 0.3675220000, 0.7640690000", \
                        "0.0903039000, 0.0976837000, 0.1124810000, 0.1454280000, 0.2212490000, 0.3947580000, 0.7918580000", \
                        "0.1286520000, 0.1400300000, 0.1628890000, 0.2055590000, 0.2830540000, 0.4566170000, 0.8543570000", \
                        "0.1795530000, 0.1973690000, 0.2333210000, 0.2997110000, 0.4135470000, 0.6010590000, 0.9981920000", \
                        "0.2376330000, 0.2654950000, 0.3218140000, 0.4262410000, 0.6039270000, 0.8881020000, 1.3335500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0410982000, 0.0493225000, 0.0684533000, 0.1130014000, 0.2158290000, 0.4505030000, 0.9863530000", \
                        "0.0411616000, 0.0493802000, 0.0685262000, 0.1130882000, 0.2158740000, 0.4504900000, 0.9863170000", \
                        "0.0412260000, 0.0494390000, 0.0686070000, 0.1131410000, 0.2158260000, 0.4503730000, 0.9862760000", \
                        "0.0514480000, 0.0574530000, 0.0731500000, 0.1138150000, 0.2156090000, 0.4504150000, 0.9863290000", \
                        "0.0812880000, 0.0891740000, 0.1055200000, 0.1385760000, 0.2229560000, 0.4496200000, 0.9861990000", \
                        "0.1333040000, 0.1447290000, 0.1677820000, 0.2115050000, 0.2921130000, 0.4763760000, 0.9855600000", \
                        "0.2231300000, 0.2412200000, 0.2769500000, 0.3418700000, 0.4539100000, 0.6465100000, 1.0598300000");
                }
            }
            timing () {
                related_pin : "PJ";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0382573000, 0.0423231000, 0.0513981000, 0.0716172000, 0.1170350000, 0.2208800000, 0.4588470000", \
                        "0.0441805000, 0.0482888000, 0.0574528000, 0.0778196000, 0.1233660000, 0.2256260000, 0.4636170000", \
                        "0.0585197000, 0.0626377000, 0.0718526000, 0.0923605000, 0.1381770000, 0.2416940000, 0.4797110000", \
                        "0.0912703000, 0.0961605000, 0.1059900000, 0.1263430000, 0.1723250000, 0.2764310000, 0.5145620000", \
                        "0.1470270000, 0.1551860000, 0.1709630000, 0.2008880000, 0.2514440000, 0.3556980000, 0.5939640000", \
                        "0.2368020000, 0.2505250000, 0.2771130000, 0.3266740000, 0.4096330000, 0.5383410000, 0.7767550000", \
                        "0.3788000000, 0.4006740000, 0.4453550000, 0.5286650000, 0.6682880000, 0.8826120000, 1.1965400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0336865000, 0.0390124000, 0.0512889000, 0.0794759000, 0.1439617000, 0.2918600000, 0.6311050000", \
                        "0.0336946000, 0.0390143000, 0.0513043000, 0.0794656000, 0.1439623000, 0.2915910000, 0.6312340000", \
                        "0.0337400000, 0.0389110000, 0.0512420000, 0.0794430000, 0.1440060000, 0.2918700000, 0.6311280000", \
                        "0.0443350000, 0.0480380000, 0.0575330000, 0.0817090000, 0.1439120000, 0.2918210000, 0.6311290000", \
                        "0.0747170000, 0.0795020000, 0.0893400000, 0.1089150000, 0.1572140000, 0.2921950000, 0.6311710000", \
                        "0.1277260000, 0.1355430000, 0.1512150000, 0.1798010000, 0.2298030000, 0.3327050000, 0.6343400000", \
                        "0.2212000000, 0.2344200000, 0.2611700000, 0.3081100000, 0.3850100000, 0.5078500000, 0.7399300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0629603000, 0.0698025000, 0.0850235000, 0.1187470000, 0.1942270000, 0.3672080000, 0.7635290000", \
                        "0.0669393000, 0.0739615000, 0.0895193000, 0.1236940000, 0.1997230000, 0.3718490000, 0.7682870000", \
                        "0.0762327000, 0.0833368000, 0.0991441000, 0.1338930000, 0.2107560000, 0.3835070000, 0.7801550000", \
                        "0.0981467000, 0.1054650000, 0.1211880000, 0.1560800000, 0.2335120000, 0.4075760000, 0.8047290000", \
                        "0.1367180000, 0.1462640000, 0.1661980000, 0.2060990000, 0.2854670000, 0.4603810000, 0.8583620000", \
                        "0.1932880000, 0.2079230000, 0.2377120000, 0.2937450000, 0.3947270000, 0.5818760000, 0.9812230000", \
                        "0.2589400000, 0.2833810000, 0.3325420000, 0.4226790000, 0.5751360000, 0.8249930000, 1.2642800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0453659000, 0.0538928000, 0.0733603000, 0.1176796000, 0.2189190000, 0.4516680000, 0.9867550000", \
                        "0.0454525000, 0.0539855000, 0.0734265000, 0.1177410000, 0.2189260000, 0.4517210000, 0.9867160000", \
                        "0.0454910000, 0.0540240000, 0.0734620000, 0.1177440000, 0.2190530000, 0.4516200000, 0.9867520000", \
                        "0.0491500000, 0.0569840000, 0.0750840000, 0.1179180000, 0.2190440000, 0.4516470000, 0.9867200000", \
                        "0.0677960000, 0.0753670000, 0.0930290000, 0.1308740000, 0.2234690000, 0.4516950000, 0.9867670000", \
                        "0.1089490000, 0.1183770000, 0.1384120000, 0.1791620000, 0.2656130000, 0.4692450000, 0.9870000000", \
                        "0.1912100000, 0.2042300000, 0.2314000000, 0.2835400000, 0.3820900000, 0.5796300000, 1.0367200000");
                }
            }
            internal_power () {
                related_pin : "PI";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0152681881, 0.0153358296, 0.0154125083, 0.0154709828, 0.0155330808, 0.0155441230, 0.0155615167", \
                        "0.0150832129, 0.0151695248, 0.0152963551, 0.0154017763, 0.0154388750, 0.0156319102, 0.0156682561", \
                        "0.0148471686, 0.0149299100, 0.0150708213, 0.0152469248, 0.0153689710, 0.0153227717, 0.0153754681", \
                        "0.0146656273, 0.0147134642, 0.0148136613, 0.0149971573, 0.0151979194, 0.0153390162, 0.0154475850", \
                        "0.0146189820, 0.0146439767, 0.0147174105, 0.0147734412, 0.0149554985, 0.0152089141, 0.0153947790", \
                        "0.0147972365, 0.0147916824, 0.0147812656, 0.0148006146, 0.0148536942, 0.0150122343, 0.0152456903", \
                        "0.0154900330, 0.0154373838, 0.0153475780, 0.0152240905, 0.0151022050, 0.0150563750, 0.0151346083");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0034553136, -0.0033780740, -0.0032606481, -0.0031940296, -0.0029235704, -0.0027899355, -0.0026703453", \
                        "-0.0037185561, -0.0036363744, -0.0034556870, -0.0032425580, -0.0031141433, -0.0028935008, -0.0027614203", \
                        "-0.0040815849, -0.0039733164, -0.0037782058, -0.0035038325, -0.0032010943, -0.0030608657, -0.0028871812", \
                        "-0.0043979436, -0.0043250864, -0.0041437173, -0.0038560415, -0.0034839548, -0.0031561311, -0.0029042314", \
                        "-0.0045708863, -0.0045224962, -0.0044089219, -0.0041972435, -0.0038500827, -0.0034249384, -0.0030577079", \
                        "-0.0045282648, -0.0045123651, -0.0044551887, -0.0043380366, -0.0041100890, -0.0037480719, -0.0033152742", \
                        "-0.0039987615, -0.0040087435, -0.0040247599, -0.0040298512, -0.0039872488, -0.0038401962, -0.0035477242");
                }
            }
            internal_power () {
                related_pin : "PJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0114352256, 0.0114565788, 0.0114852122, 0.0115204422, 0.0115726004, 0.0115935701, 0.0116617969", \
                        "0.0113045480, 0.0113387288, 0.0113924678, 0.0114384229, 0.0114413161, 0.0115988588, 0.0116605254", \
                        "0.0111249609, 0.0111687366, 0.0112425482, 0.0113363368, 0.0113982465, 0.0113032311, 0.0113725817", \
                        "0.0109643029, 0.0109819444, 0.0110470957, 0.0111715184, 0.0112979303, 0.0113866877, 0.0114891864", \
                        "0.0108950313, 0.0109114760, 0.0109771228, 0.0110070891, 0.0111498931, 0.0113381822, 0.0114878905", \
                        "0.0110483298, 0.0110453645, 0.0110353500, 0.0110531788, 0.0111205439, 0.0112354017, 0.0114165644", \
                        "0.0116648421, 0.0116324964, 0.0115702579, 0.0114681023, 0.0113800633, 0.0113500483, 0.0114011366");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0005490693, 0.0005979114, 0.0006557323, 0.0007296053, 0.0007675722, 0.0008281333, 0.0008290879", \
                        "0.0003088436, 0.0003727501, 0.0004869039, 0.0006207196, 0.0006835583, 0.0007305701, 0.0007643342", \
                        "-0.0000260642, 0.0000483596, 0.0001695025, 0.0003496373, 0.0005588738, 0.0006583700, 0.0007233069", \
                        "-0.0003499892, -0.0002837659, -0.0001608553, 0.0000507851, 0.0003147705, 0.0005337084, 0.0006622413", \
                        "-0.0005507186, -0.0005160962, -0.0004419833, -0.0002810274, -0.0000188537, 0.0002771342, 0.0005143701", \
                        "-0.0006437612, -0.0006242677, -0.0005789376, -0.0004768568, -0.0003189358, -0.0000373642, 0.0002749338", \
                        "-0.0004006999, -0.0004126705, -0.0004217071, -0.0004092127, -0.0003640612, -0.0002375119, 0.0000059480");
                }
            }
        }
    }
}
