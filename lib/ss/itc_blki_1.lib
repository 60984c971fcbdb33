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
            capacitance : 0.0057365531;
            rise_capacitance : 0.0057368312;
            fall_capacitance : 0.0057362750;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("PI") {
            direction : "input";
            capacitance : 0.0063521875;
            rise_capacitance : 0.0063222500;
            fall_capacitance : 0.0063821250;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("GJ") {
            direction : "input";
            capacitance : 0.0042380719;
            rise_capacitance : 0.0042245187;
            fall_capacitance : 0.0042516250;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("PJ") {
            direction : "input";
            capacitance : 0.0035285094;
            rise_capacitance : 0.0035450062;
            fall_capacitance : 0.0035120125;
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
                        "0.1698540000, 0.1782740000, 0.1961600000, 0.2306390000, 0.3063880000, 0.4960940000, 0.9296630000", \
                        "0.2589700000, 0.2725830000, 0.2999420000, 0.3539990000, 0.4544080000, 0.6486750000, 1.0820900000", \
                        "0.3822450000, 0.4033540000, 0.4476900000, 0.5342120000, 0.6881370000, 0.9740250000, 1.4351800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0749710000, 0.0834249000, 0.1027754000, 0.1536140000, 0.2683070000, 0.5247600000, 1.1085930000", \
                        "0.0749033000, 0.0833950000, 0.1027907000, 0.1536122000, 0.2682860000, 0.5246980000, 1.1086180000", \
                        "0.0738620000, 0.0825520000, 0.1022860000, 0.1533010000, 0.2682140000, 0.5247510000, 1.1086090000", \
                        "0.0765730000, 0.0840270000, 0.1023250000, 0.1511920000, 0.2674500000, 0.5246440000, 1.1086070000", \
                        "0.1054480000, 0.1154990000, 0.1318000000, 0.1689710000, 0.2692340000, 0.5238350000, 1.1086020000", \
                        "0.1571720000, 0.1681310000, 0.1911850000, 0.2381090000, 0.3268820000, 0.5390490000, 1.1083300000", \
                        "0.2645400000, 0.2803400000, 0.3119800000, 0.3732400000, 0.4855900000, 0.6910800000, 1.1577800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0707349000, 0.0778623000, 0.0931413000, 0.1257620000, 0.1973320000, 0.3611080000, 0.7349990000", \
                        "0.0738967000, 0.0812641000, 0.0972292000, 0.1310690000, 0.2039940000, 0.3677040000, 0.7418570000", \
                        "0.0834332000, 0.0907373000, 0.1069020000, 0.1417570000, 0.2164450000, 0.3811860000, 0.7559430000", \
                        "0.1104000000, 0.1172180000, 0.1327570000, 0.1674740000, 0.2434340000, 0.4103800000, 0.7866390000", \
                        "0.1640280000, 0.1739670000, 0.1943610000, 0.2329680000, 0.3081680000, 0.4765400000, 0.8547550000", \
                        "0.2455010000, 0.2609660000, 0.2926060000, 0.3528820000, 0.4577520000, 0.6330660000, 1.0122000000", \
                        "0.3676850000, 0.3920840000, 0.4424050000, 0.5377200000, 0.7027190000, 0.9678870000, 1.3818400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0682092000, 0.0765999000, 0.0956347000, 0.1384880000, 0.2350150000, 0.4542580000, 0.9556470000", \
                        "0.0681859000, 0.0765848000, 0.0956320000, 0.1384910000, 0.2350160000, 0.4542310000, 0.9556280000", \
                        "0.0679000000, 0.0763630000, 0.0955010000, 0.1384450000, 0.2350430000, 0.4541960000, 0.9556430000", \
                        "0.0702440000, 0.0777070000, 0.0954040000, 0.1381180000, 0.2350230000, 0.4542290000, 0.9556970000", \
                        "0.1051310000, 0.1103330000, 0.1214580000, 0.1528940000, 0.2376870000, 0.4541760000, 0.9557060000", \
                        "0.1815580000, 0.1884880000, 0.2037870000, 0.2350550000, 0.2980820000, 0.4727030000, 0.9556200000", \
                        "0.3135700000, 0.3240900000, 0.3469100000, 0.3936600000, 0.4818200000, 0.6373000000, 1.0168900000");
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
                        "0.2293650000, 0.2375510000, 0.2551500000, 0.2930210000, 0.3770560000, 0.5669290000, 1.0004500000", \
                        "0.3492290000, 0.3607780000, 0.3849030000, 0.4339120000, 0.5295750000, 0.7212340000, 1.1553600000", \
                        "0.5381200000, 0.5570910000, 0.5967740000, 0.6740990000, 0.8136790000, 1.0580400000, 1.5077800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0815760000, 0.0906300000, 0.1115440000, 0.1597350000, 0.2705220000, 0.5249750000, 1.1086150000", \
                        "0.0817440000, 0.0907720000, 0.1116430000, 0.1597740000, 0.2705050000, 0.5249280000, 1.1086080000", \
                        "0.0819020000, 0.0908960000, 0.1117460000, 0.1598190000, 0.2705790000, 0.5249550000, 1.1086130000", \
                        "0.0816930000, 0.0907670000, 0.1116420000, 0.1598150000, 0.2706220000, 0.5248870000, 1.1085520000", \
                        "0.0883650000, 0.0966100000, 0.1159390000, 0.1616880000, 0.2708860000, 0.5249720000, 1.1085940000", \
                        "0.1278880000, 0.1359610000, 0.1553480000, 0.1972180000, 0.2922290000, 0.5296100000, 1.1085800000", \
                        "0.2189200000, 0.2294400000, 0.2528200000, 0.3022700000, 0.4037800000, 0.6115400000, 1.1317900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1215260000, 0.1288830000, 0.1453500000, 0.1817040000, 0.2618040000, 0.4403930000, 0.8447850000", \
                        "0.1256660000, 0.1330350000, 0.1495390000, 0.1859900000, 0.2660960000, 0.4439020000, 0.8482970000", \
                        "0.1365430000, 0.1439450000, 0.1605190000, 0.1971030000, 0.2775070000, 0.4559630000, 0.8604050000", \
                        "0.1628850000, 0.1702170000, 0.1868230000, 0.2235990000, 0.3042900000, 0.4834590000, 0.8881280000", \
                        "0.2268410000, 0.2344280000, 0.2499560000, 0.2857330000, 0.3664190000, 0.5460070000, 0.9510050000", \
                        "0.3409640000, 0.3522070000, 0.3749460000, 0.4217090000, 0.5121650000, 0.6906640000, 1.0956500000", \
                        "0.5011090000, 0.5173210000, 0.5520740000, 0.6234610000, 0.7613520000, 1.0072500000, 1.4315300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1099215000, 0.1189716000, 0.1394595000, 0.1855900000, 0.2899230000, 0.5282780000, 1.0755630000", \
                        "0.1099350000, 0.1189800000, 0.1394690000, 0.1856040000, 0.2899750000, 0.5283410000, 1.0756100000", \
                        "0.1096950000, 0.1187790000, 0.1393120000, 0.1855420000, 0.2899820000, 0.5282870000, 1.0756090000", \
                        "0.1072540000, 0.1166500000, 0.1378510000, 0.1847180000, 0.2897170000, 0.5282360000, 1.0755900000", \
                        "0.1189170000, 0.1269520000, 0.1451240000, 0.1873020000, 0.2881510000, 0.5278070000, 1.0755800000", \
                        "0.1766730000, 0.1851170000, 0.2050400000, 0.2458160000, 0.3284200000, 0.5382280000, 1.0752400000", \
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
                        "0.2319610000, 0.2391570000, 0.2544030000, 0.2874130000, 0.3601580000, 0.5230930000, 0.8935440000", \
                        "0.3517230000, 0.3612030000, 0.3819930000, 0.4246860000, 0.5088060000, 0.6747610000, 1.0456900000", \
                        "0.5418920000, 0.5574990000, 0.5903830000, 0.6562810000, 0.7785870000, 0.9964480000, 1.3913700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0848610000, 0.0926170000, 0.1105350000, 0.1518030000, 0.2465530000, 0.4640760000, 0.9633540000", \
                        "0.0849430000, 0.0926930000, 0.1105970000, 0.1518360000, 0.2465750000, 0.4640900000, 0.9633990000", \
                        "0.0849500000, 0.0927100000, 0.1106000000, 0.1518860000, 0.2465880000, 0.4640320000, 0.9633870000", \
                        "0.0845760000, 0.0924030000, 0.1104060000, 0.1517410000, 0.2464630000, 0.4639470000, 0.9634260000", \
                        "0.0912240000, 0.0985880000, 0.1151180000, 0.1541870000, 0.2468710000, 0.4640670000, 0.9634250000", \
                        "0.1295480000, 0.1366630000, 0.1537060000, 0.1908330000, 0.2719070000, 0.4719500000, 0.9633700000", \
                        "0.2174400000, 0.2267000000, 0.2475000000, 0.2919900000, 0.3825000000, 0.5652400000, 0.9991700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1477740000, 0.1552070000, 0.1718070000, 0.2083320000, 0.2886160000, 0.4673980000, 0.8718250000", \
                        "0.1523890000, 0.1598470000, 0.1765030000, 0.2131760000, 0.2934780000, 0.4714860000, 0.8759140000", \
                        "0.1630620000, 0.1705740000, 0.1873320000, 0.2242190000, 0.3049220000, 0.4831820000, 0.8877070000", \
                        "0.1857000000, 0.1933100000, 0.2101450000, 0.2472800000, 0.3284770000, 0.5079970000, 0.9128090000", \
                        "0.2376960000, 0.2451670000, 0.2616920000, 0.2988310000, 0.3802760000, 0.5605390000, 0.9659910000", \
                        "0.3366390000, 0.3457560000, 0.3662630000, 0.4096480000, 0.4984080000, 0.6805380000, 1.0871400000", \
                        "0.4957150000, 0.5087950000, 0.5380080000, 0.5981990000, 0.7160220000, 0.9387720000, 1.3659300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1128860000, 0.1218080000, 0.1420090000, 0.1875850000, 0.2910360000, 0.5287260000, 1.0757470000", \
                        "0.1129160000, 0.1218430000, 0.1420400000, 0.1875940000, 0.2910760000, 0.5286850000, 1.0756920000", \
                        "0.1128660000, 0.1218010000, 0.1420050000, 0.1875990000, 0.2910540000, 0.5286400000, 1.0757290000", \
                        "0.1120970000, 0.1211570000, 0.1415550000, 0.1873480000, 0.2910160000, 0.5287190000, 1.0756860000", \
                        "0.1167390000, 0.1253760000, 0.1444370000, 0.1885660000, 0.2903980000, 0.5284790000, 1.0757560000", \
                        "0.1499640000, 0.1593240000, 0.1781930000, 0.2207520000, 0.3131360000, 0.5359610000, 1.0756500000", \
                        "0.2287800000, 0.2397200000, 0.2634100000, 0.3129400000, 0.4132900000, 0.6220200000, 1.1111600000");
                }
            }
            internal_power () {
                related_pin : "GI";
                when : "!PI&!GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0165746789, 0.0166213795, 0.0166798419, 0.0167260390, 0.0167380864, 0.0167167026, 0.0166982477", \
                        "0.0163939294, 0.0164560554, 0.0165520509, 0.0166394176, 0.0166635136, 0.0167249783, 0.0167230444", \
                        "0.0161755976, 0.0162420156, 0.0163540098, 0.0164901680, 0.0165756373, 0.0165109992, 0.0165255426", \
                        "0.0159809252, 0.0160300153, 0.0161260437, 0.0162809572, 0.0164393390, 0.0165482994, 0.0166079339", \
                        "0.0158963797, 0.0159256630, 0.0159974317, 0.0160658874, 0.0162433563, 0.0164510994, 0.0165763557", \
                        "0.0159896743, 0.0159914378, 0.0160075086, 0.0160489096, 0.0161285894, 0.0162883794, 0.0164704694", \
                        "0.0165249864, 0.0164927035, 0.0164346107, 0.0163562250, 0.0162895424, 0.0162901366, 0.0163782852");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0028806943, -0.0027258485, -0.0025041553, -0.0023102494, -0.0021123273, -0.0020155506, -0.0019656683", \
                        "-0.0033969777, -0.0032021779, -0.0028855906, -0.0024945788, -0.0022080071, -0.0019236033, -0.0018096795", \
                        "-0.0040934055, -0.0038917628, -0.0035551761, -0.0030229232, -0.0024461941, -0.0021092783, -0.0018739892", \
                        "-0.0047407086, -0.0046164583, -0.0043474882, -0.0038431913, -0.0031097826, -0.0024237925, -0.0019669816", \
                        "-0.0051777684, -0.0051134172, -0.0049768174, -0.0046419459, -0.0040252541, -0.0031680970, -0.0024029402", \
                        "-0.0052615086, -0.0052223614, -0.0051686715, -0.0050500194, -0.0047347522, -0.0040844620, -0.0031802369", \
                        "-0.0047634431, -0.0047708779, -0.0048028586, -0.0048346766, -0.0048089135, -0.0045955873, -0.0040161601");
                }
            }
            internal_power () {
                related_pin : "GI";
                when : "!PI&GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0165267238, 0.0165653856, 0.0166031955, 0.0165991747, 0.0164475768, 0.0158601616, 0.0141904022", \
                        "0.0163497983, 0.0164062469, 0.0164810218, 0.0165224953, 0.0164024797, 0.0158953764, 0.0142506242", \
                        "0.0161351477, 0.0161959284, 0.0162930153, 0.0163883426, 0.0163339338, 0.0157844110, 0.0141725227", \
                        "0.0159524656, 0.0159976194, 0.0160838834, 0.0162006579, 0.0162305838, 0.0158457136, 0.0143138653", \
                        "0.0158746111, 0.0158994177, 0.0159432636, 0.0160174055, 0.0161029000, 0.0158587118, 0.0144809028", \
                        "0.0159717473, 0.0159739371, 0.0159846397, 0.0160205965, 0.0160540031, 0.0159170956, 0.0148011065", \
                        "0.0164769944, 0.0164456162, 0.0163928652, 0.0163210393, 0.0162557474, 0.0161498666, 0.0154076660");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0027323110, -0.0025745214, -0.0023537348, -0.0021761772, -0.0019892920, -0.0018337995, -0.0017859847", \
                        "-0.0031315408, -0.0029322577, -0.0026068666, -0.0022026467, -0.0018942497, -0.0015781507, -0.0014656140", \
                        "-0.0037002550, -0.0035259590, -0.0031533702, -0.0025871628, -0.0020190789, -0.0016601141, -0.0014332660", \
                        "-0.0043734916, -0.0042201792, -0.0039001682, -0.0033306968, -0.0025473945, -0.0018574011, -0.0014197809", \
                        "-0.0049190192, -0.0048321654, -0.0046414867, -0.0042078449, -0.0034531930, -0.0025125253, -0.0017543074", \
                        "-0.0051272213, -0.0050936782, -0.0050117996, -0.0048174562, -0.0043539298, -0.0034944719, -0.0024757893", \
                        "-0.0047222641, -0.0047327934, -0.0047512276, -0.0047518115, -0.0046527153, -0.0042686599, -0.0034434885");
                }
            }
            internal_power () {
                related_pin : "GI";
                when : "PI&!GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0199584575, 0.0199968420, 0.0200539019, 0.0201173109, 0.0201400925, 0.0200280778, 0.0196169987", \
                        "0.0198339183, 0.0198806001, 0.0199573801, 0.0200473710, 0.0200869822, 0.0200502097, 0.0196575688", \
                        "0.0196725946, 0.0197210242, 0.0198086289, 0.0199305459, 0.0200156951, 0.0199025089, 0.0195313437", \
                        "0.0195025920, 0.0195430212, 0.0196269667, 0.0197631424, 0.0199090426, 0.0199436348, 0.0196262399", \
                        "0.0194062821, 0.0194340982, 0.0194722010, 0.0195737938, 0.0197599386, 0.0198864198, 0.0196593860", \
                        "0.0194844985, 0.0194894948, 0.0195167540, 0.0195658536, 0.0196666210, 0.0198060181, 0.0196980382", \
                        "0.0199888035, 0.0199675544, 0.0199330522, 0.0198830323, 0.0198484016, 0.0198709267, 0.0198269002");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0027903655, -0.0026319132, -0.0024003897, -0.0022144748, -0.0020319237, -0.0018951148, -0.0018445777", \
                        "-0.0032356116, -0.0030319230, -0.0027099614, -0.0023112989, -0.0020071533, -0.0017029876, -0.0015898829", \
                        "-0.0038743314, -0.0036492142, -0.0032986323, -0.0027435354, -0.0021705249, -0.0018201796, -0.0015881223", \
                        "-0.0045090917, -0.0043711878, -0.0040696423, -0.0035148775, -0.0027453735, -0.0020505915, -0.0016064750", \
                        "-0.0050198303, -0.0049384904, -0.0047600163, -0.0043702966, -0.0036650010, -0.0027448414, -0.0019775575", \
                        "-0.0051650381, -0.0051305450, -0.0050663938, -0.0048944075, -0.0044817476, -0.0037161229, -0.0027322918", \
                        "-0.0047255116, -0.0047319141, -0.0047550632, -0.0047684578, -0.0047020234, -0.0043914311, -0.0036624216");
                }
            }
            internal_power () {
                related_pin : "PI";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0241536669, 0.0241658166, 0.0241601046, 0.0241009244, 0.0239161120, 0.0232534432, 0.0214941265", \
                        "0.0240518991, 0.0240783010, 0.0241112425, 0.0240882941, 0.0239091922, 0.0234435017, 0.0217087241", \
                        "0.0238882927, 0.0239232616, 0.0239798865, 0.0240111978, 0.0239017635, 0.0233482050, 0.0216400651", \
                        "0.0237448546, 0.0237643404, 0.0238160196, 0.0238811739, 0.0238401448, 0.0233560678, 0.0217064577", \
                        "0.0236563029, 0.0236753076, 0.0237056693, 0.0237433506, 0.0237529889, 0.0233769310, 0.0218545113", \
                        "0.0236485283, 0.0236642084, 0.0236818251, 0.0237024546, 0.0237123555, 0.0234897785, 0.0222214103", \
                        "0.0236404071, 0.0236489053, 0.0236614776, 0.0236821878, 0.0237188771, 0.0236681201, 0.0228717520");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0014115009, 0.0014439688, 0.0015086308, 0.0015879902, 0.0019151536, 0.0021864620, 0.0024876922", \
                        "0.0013070939, 0.0013305170, 0.0014030866, 0.0015674058, 0.0017098754, 0.0020016923, 0.0023035768", \
                        "0.0011402881, 0.0011782524, 0.0012412974, 0.0014234473, 0.0016515617, 0.0018473036, 0.0021719001", \
                        "0.0009225837, 0.0009676109, 0.0010603443, 0.0012350204, 0.0015017902, 0.0018197934, 0.0021692141", \
                        "0.0006687265, 0.0007174826, 0.0008141361, 0.0009954233, 0.0012888939, 0.0016737069, 0.0020743365", \
                        "0.0005961032, 0.0006254354, 0.0006899369, 0.0008236932, 0.0010807833, 0.0014791805, 0.0019389585", \
                        "0.0009904480, 0.0009976855, 0.0010152877, 0.0010615756, 0.0011764029, 0.0014257475, 0.0018245682");
                }
            }
            internal_power () {
                related_pin : "GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0230377939, 0.0230506410, 0.0230672181, 0.0230994002, 0.0230881985, 0.0229697108, 0.0225352277", \
                        "0.0229498014, 0.0229682663, 0.0229989382, 0.0230337384, 0.0230395713, 0.0230190072, 0.0225957919", \
                        "0.0228415260, 0.0228646677, 0.0229119102, 0.0229621264, 0.0230072845, 0.0229237802, 0.0225097421", \
                        "0.0227485740, 0.0227714462, 0.0228179767, 0.0228944779, 0.0229654564, 0.0229123276, 0.0225196294", \
                        "0.0226896298, 0.0227120528, 0.0227483205, 0.0228139971, 0.0229120196, 0.0229245944, 0.0225877016", \
                        "0.0227299828, 0.0227493772, 0.0227696347, 0.0228065062, 0.0228809577, 0.0229435242, 0.0227089453", \
                        "0.0227836434, 0.0227935662, 0.0228088919, 0.0228395030, 0.0229000360, 0.0229794710, 0.0229040321");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0055494320, 0.0055825450, 0.0056446001, 0.0057262403, 0.0060208134, 0.0062555717, 0.0065186548", \
                        "0.0053973295, 0.0054358307, 0.0055063494, 0.0056633597, 0.0058310104, 0.0060769205, 0.0063410359", \
                        "0.0051862855, 0.0052227499, 0.0053159781, 0.0054764785, 0.0057126160, 0.0059485789, 0.0062323637", \
                        "0.0048896482, 0.0049375185, 0.0050373632, 0.0052170127, 0.0054948603, 0.0058028500, 0.0061304610", \
                        "0.0045625215, 0.0046159138, 0.0047197677, 0.0049052529, 0.0051993524, 0.0056053165, 0.0060016244", \
                        "0.0043988703, 0.0044261678, 0.0044965262, 0.0046439783, 0.0049057727, 0.0053131250, 0.0057906743", \
                        "0.0045560922, 0.0045675721, 0.0045985818, 0.0046707945, 0.0048238185, 0.0051163738, 0.0055589249");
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
                        "0.1320290000, 0.1414990000, 0.1598640000, 0.1925720000, 0.2457210000, 0.3495060000, 0.5867990000", \
                        "0.2076660000, 0.2236680000, 0.2551710000, 0.3103220000, 0.3987860000, 0.5314910000, 0.7694280000", \
                        "0.3252710000, 0.3519490000, 0.4043060000, 0.4977500000, 0.6474450000, 0.8696210000, 1.1883800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0273609000, 0.0325946000, 0.0446855000, 0.0725466000, 0.1364553000, 0.2832650000, 0.6202310000", \
                        "0.0274253000, 0.0326654000, 0.0447642000, 0.0726270000, 0.1364869000, 0.2833450000, 0.6201530000", \
                        "0.0284210000, 0.0331150000, 0.0448770000, 0.0726130000, 0.1366510000, 0.2832500000, 0.6202370000", \
                        "0.0421160000, 0.0451750000, 0.0534000000, 0.0760170000, 0.1367830000, 0.2831420000, 0.6202260000", \
                        "0.0722960000, 0.0772380000, 0.0874560000, 0.1064270000, 0.1517580000, 0.2840550000, 0.6201790000", \
                        "0.1257880000, 0.1337240000, 0.1492790000, 0.1780040000, 0.2271580000, 0.3271640000, 0.6239100000", \
                        "0.2184500000, 0.2323000000, 0.2593500000, 0.3071500000, 0.3835800000, 0.5052300000, 0.7324700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0522647000, 0.0585872000, 0.0727953000, 0.1049760000, 0.1793160000, 0.3511980000, 0.7473870000", \
                        "0.0554778000, 0.0619435000, 0.0764581000, 0.1091310000, 0.1837680000, 0.3552200000, 0.7515250000", \
                        "0.0653229000, 0.0718128000, 0.0864960000, 0.1196500000, 0.1950620000, 0.3675220000, 0.7640690000", \
                        "0.0903039000, 0.0976837000, 0.1124810000, 0.1454280000, 0.2212490000, 0.3947580000, 0.7918580000", \
                        "0.1285950000, 0.1399620000, 0.1628350000, 0.2055700000, 0.2830540000, 0.4566170000, 0.8543570000", \
                        "0.1795660000, 0.1974000000, 0.2333360000, 0.2997260000, 0.4135470000, 0.6010590000, 0.9981920000", \
                        "0.2376330000, 0.2654950000, 0.3218140000, 0.4262410000, 0.6039270000, 0.8881020000, 1.3335500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0410982000, 0.0493225000, 0.0684533000, 0.1130014000, 0.2158290000, 0.4505030000, 0.9863530000", \
                        "0.0411616000, 0.0493802000, 0.0685262000, 0.1130882000, 0.2158740000, 0.4504900000, 0.9863170000", \
                        "0.0412260000, 0.0494390000, 0.0686070000, 0.1131410000, 0.2158260000, 0.4503730000, 0.9862760000", \
                        "0.0514480000, 0.0574530000, 0.0731500000, 0.1138150000, 0.2156090000, 0.4504150000, 0.9863290000", \
                        "0.0813050000, 0.0893230000, 0.1053850000, 0.1385500000, 0.2229490000, 0.4496200000, 0.9861990000", \
                        "0.1332750000, 0.1446430000, 0.1677990000, 0.2115350000, 0.2921130000, 0.4763760000, 0.9855600000", \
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
                        "0.1471600000, 0.1550420000, 0.1709860000, 0.2009320000, 0.2514440000, 0.3556980000, 0.5939640000", \
                        "0.2368880000, 0.2503670000, 0.2771810000, 0.3266730000, 0.4096330000, 0.5383410000, 0.7767550000", \
                        "0.3788000000, 0.4006740000, 0.4453550000, 0.5286650000, 0.6682880000, 0.8826120000, 1.1965400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0336865000, 0.0390124000, 0.0512889000, 0.0794759000, 0.1439617000, 0.2918600000, 0.6311050000", \
                        "0.0336946000, 0.0390143000, 0.0513043000, 0.0794656000, 0.1439623000, 0.2915910000, 0.6312340000", \
                        "0.0337400000, 0.0389110000, 0.0512420000, 0.0794430000, 0.1440060000, 0.2918700000, 0.6311280000", \
                        "0.0443350000, 0.0480380000, 0.0575330000, 0.0817090000, 0.1439120000, 0.2918210000, 0.6311290000", \
                        "0.0743330000, 0.0793600000, 0.0894810000, 0.1087800000, 0.1572210000, 0.2921950000, 0.6311710000", \
                        "0.1278780000, 0.1357470000, 0.1511620000, 0.1797350000, 0.2298030000, 0.3327050000, 0.6343400000", \
                        "0.2212000000, 0.2344200000, 0.2611700000, 0.3081100000, 0.3850100000, 0.5078500000, 0.7399300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0629603000, 0.0698025000, 0.0850235000, 0.1187470000, 0.1942270000, 0.3672080000, 0.7635290000", \
                        "0.0669393000, 0.0739615000, 0.0895193000, 0.1236940000, 0.1997230000, 0.3718490000, 0.7682870000", \
                        "0.0762327000, 0.0833368000, 0.0991441000, 0.1338930000, 0.2107560000, 0.3835070000, 0.7801550000", \
                        "0.0981467000, 0.1054650000, 0.1211880000, 0.1560800000, 0.2335120000, 0.4075760000, 0.8047290000", \
                        "0.1367500000, 0.1462880000, 0.1662060000, 0.2061020000, 0.2854670000, 0.4603810000, 0.8583620000", \
                        "0.1933070000, 0.2078830000, 0.2377400000, 0.2937290000, 0.3947270000, 0.5818760000, 0.9812230000", \
                        "0.2589400000, 0.2833810000, 0.3325420000, 0.4226790000, 0.5751360000, 0.8249930000, 1.2642800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0453659000, 0.0538928000, 0.0733603000, 0.1176796000, 0.2189190000, 0.4516680000, 0.9867550000", \
                        "0.0454525000, 0.0539855000, 0.0734265000, 0.1177410000, 0.2189260000, 0.4517210000, 0.9867160000", \
                        "0.0454910000, 0.0540240000, 0.0734620000, 0.1177440000, 0.2190530000, 0.4516200000, 0.9867520000", \
                        "0.0491500000, 0.0569840000, 0.0750840000, 0.1179180000, 0.2190440000, 0.4516470000, 0.9867200000", \
                        "0.0678150000, 0.0756690000, 0.0927840000, 0.1309410000, 0.2234660000, 0.4516950000, 0.9867670000", \
                        "0.1089790000, 0.1185130000, 0.1384300000, 0.1790620000, 0.2656130000, 0.4692450000, 0.9870000000", \
                        "0.1912100000, 0.2042300000, 0.2314000000, 0.2835400000, 0.3820900000, 0.5796300000, 1.0367200000");
                }
            }
            internal_power () {
                related_pin : "PI";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0152687955, 0.0153385452, 0.0154124259, 0.0154707304, 0.0155342272, 0.0155438802, 0.0155559721", \
                        "0.0150836860, 0.0151698291, 0.0152965032, 0.0154017535, 0.0154388742, 0.0156325330, 0.0156637109", \
                        "0.0148476020, 0.0149299488, 0.0150707006, 0.0152466148, 0.0153690629, 0.0153224977, 0.0153695553", \
                        "0.0146660383, 0.0147064959, 0.0148137030, 0.0149971566, 0.0151979169, 0.0153388180, 0.0154419211", \
                        "0.0146173145, 0.0146429890, 0.0147165945, 0.0147669430, 0.0149556473, 0.0152087556, 0.0153917771", \
                        "0.0147914823, 0.0147903987, 0.0147810172, 0.0147947331, 0.0148537166, 0.0150133534, 0.0152418965", \
                        "0.0154857962, 0.0154372142, 0.0153473774, 0.0152250179, 0.0151024746, 0.0150560184, 0.0151344458");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0034204828, -0.0033391072, -0.0032358258, -0.0031825202, -0.0029205854, -0.0027990040, -0.0026953572", \
                        "-0.0036849514, -0.0036047637, -0.0034318204, -0.0032301611, -0.0031131975, -0.0029027065, -0.0027803668", \
                        "-0.0040438274, -0.0039417625, -0.0037559601, -0.0034794053, -0.0032004947, -0.0030698144, -0.0029061381", \
                        "-0.0043594058, -0.0042917761, -0.0041197350, -0.0038437344, -0.0034830133, -0.0031649318, -0.0029226553", \
                        "-0.0045259528, -0.0044841107, -0.0043803382, -0.0041795329, -0.0038490442, -0.0034335729, -0.0030752462", \
                        "-0.0044713406, -0.0044631587, -0.0044200721, -0.0043225599, -0.0041089335, -0.0037575141, -0.0033320099", \
                        "-0.0039290138, -0.0039484234, -0.0039800544, -0.0040065546, -0.0039856006, -0.0038503818, -0.0035639116");
                }
            }
            internal_power () {
                related_pin : "PJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0114611235, 0.0114801776, 0.0115022840, 0.0115298372, 0.0115735674, 0.0115852733, 0.0116430884", \
                        "0.0113304911, 0.0113613928, 0.0114099676, 0.0114476199, 0.0114420436, 0.0115881566, 0.0116450989", \
                        "0.0111502858, 0.0111905626, 0.0112595501, 0.0113446070, 0.0113991862, 0.0112963425, 0.0113567434", \
                        "0.0109886214, 0.0110025793, 0.0110628728, 0.0111806647, 0.0112986782, 0.0113797366, 0.0114734248", \
                        "0.0109127917, 0.0109296149, 0.0109918798, 0.0110097013, 0.0111505728, 0.0113319734, 0.0114739637", \
                        "0.0110462254, 0.0110621299, 0.0110481894, 0.0110716737, 0.0111213487, 0.0112324596, 0.0114045888", \
                        "0.0116674341, 0.0116469186, 0.0115816580, 0.0114830659, 0.0113856707, 0.0113420958, 0.0113901561");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0005444108, 0.0005928313, 0.0006552114, 0.0007307465, 0.0007659499, 0.0008265547, 0.0008263566", \
                        "0.0003068355, 0.0003714181, 0.0004861616, 0.0006216066, 0.0006835911, 0.0007383200, 0.0007548975", \
                        "-0.0000273840, 0.0000526735, 0.0002143925, 0.0004023013, 0.0005591102, 0.0006568943, 0.0007161460", \
                        "-0.0003506775, -0.0002861377, -0.0001611999, 0.0000507077, 0.0003147763, 0.0005325148, 0.0006556280", \
                        "-0.0005514374, -0.0005193847, -0.0004407804, -0.0002781911, -0.0000187026, 0.0002761983, 0.0005091836", \
                        "-0.0006346092, -0.0006261612, -0.0005791401, -0.0004900105, -0.0003190828, -0.0000429528, 0.0002711543", \
                        "-0.0003950721, -0.0004134240, -0.0004217892, -0.0004159570, -0.0003675798, -0.0002354373, 0.0000042917");
                }
            }
        }
    }
}
