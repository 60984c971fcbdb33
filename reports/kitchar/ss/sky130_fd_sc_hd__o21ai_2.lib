/* sky130_fd_sc_hd__o21ai_2__ss_100C_1v60, written by python -m itty_carry.kitchar from build/kitchar/ss/sky130_fd_sc_hd__o21ai_2.json */
library ("sky130_fd_sc_hd__o21ai_2__ss_100C_1v60") {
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
    cell ("sky130_fd_sc_hd__o21ai_2") {
        area : 8.7584000000;
        cell_leakage_power : 0.0193908680;
        leakage_power () {
            when : "!A1&!A2&!B1";
            value : 0.0111961280;
        }
        leakage_power () {
            when : "!A1&!A2&B1";
            value : 0.0386809600;
        }
        leakage_power () {
            when : "!A1&A2&!B1";
            value : 0.0156001920;
        }
        leakage_power () {
            when : "!A1&A2&B1";
            value : 0.0166012800;
        }
        leakage_power () {
            when : "A1&!A2&!B1";
            value : 0.0156001920;
        }
        leakage_power () {
            when : "A1&!A2&B1";
            value : 0.0257380800;
        }
        leakage_power () {
            when : "A1&A2&!B1";
            value : 0.0156001920;
        }
        leakage_power () {
            when : "A1&A2&B1";
            value : 0.0161099200;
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
            capacitance : 0.0050540219;
            rise_capacitance : 0.0050744625;
            fall_capacitance : 0.0050335812;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0045562969;
            rise_capacitance : 0.0045970812;
            fall_capacitance : 0.0045155125;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0047049156;
            rise_capacitance : 0.0047046563;
            fall_capacitance : 0.0047051750;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A1&!A2)|!B1)";
            max_capacitance : 0.1281840000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.1319700000, 0.1409950000, 0.1632610000, 0.2177200000, 0.3530030000, 0.6920610000, 1.5432300000", \
                        "0.1367140000, 0.1458330000, 0.1683080000, 0.2233480000, 0.3586120000, 0.6966280000, 1.5479100000", \
                        "0.1495700000, 0.1587740000, 0.1814560000, 0.2369850000, 0.3733140000, 0.7124240000, 1.5639000000", \
                        "0.1798700000, 0.1890870000, 0.2117730000, 0.2674720000, 0.4044740000, 0.7446370000, 1.5965900000", \
                        "0.2458670000, 0.2548540000, 0.2774160000, 0.3329010000, 0.4700110000, 0.8106880000, 1.6633300000", \
                        "0.3680490000, 0.3801050000, 0.4095800000, 0.4753090000, 0.6176960000, 0.9585710000, 1.8118800000", \
                        "0.5763760000, 0.5953630000, 0.6389170000, 0.7332920000, 0.9231250000, 1.2983400000, 2.1531400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0916990000, 0.1032410000, 0.1321810000, 0.2046310000, 0.3861740000, 0.8419380000, 1.9884170000", \
                        "0.0917050000, 0.1032450000, 0.1321930000, 0.2046420000, 0.3862020000, 0.8419300000, 1.9884400000", \
                        "0.0917080000, 0.1032740000, 0.1321960000, 0.2046710000, 0.3862350000, 0.8419160000, 1.9884380000", \
                        "0.0918600000, 0.1034020000, 0.1323210000, 0.2047320000, 0.3862750000, 0.8419720000, 1.9884390000", \
                        "0.0989700000, 0.1095370000, 0.1362520000, 0.2058130000, 0.3863650000, 0.8419720000, 1.9884400000", \
                        "0.1351290000, 0.1462660000, 0.1732970000, 0.2370730000, 0.3997570000, 0.8419800000, 1.9884400000", \
                        "0.2187200000, 0.2324100000, 0.2651200000, 0.3381800000, 0.4986800000, 0.8890800000, 1.9887300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0549441000, 0.0588269000, 0.0682427000, 0.0908400000, 0.1462080000, 0.2833980000, 0.6269130000", \
                        "0.0601559000, 0.0640588000, 0.0735202000, 0.0962413000, 0.1512710000, 0.2880430000, 0.6315720000", \
                        "0.0719653000, 0.0758926000, 0.0854317000, 0.1083450000, 0.1633970000, 0.3002030000, 0.6437510000", \
                        "0.0959308000, 0.1001240000, 0.1099120000, 0.1329130000, 0.1886690000, 0.3260430000, 0.6696760000", \
                        "0.1362900000, 0.1419010000, 0.1545620000, 0.1825060000, 0.2427260000, 0.3806150000, 0.7245460000", \
                        "0.1959310000, 0.2039350000, 0.2233370000, 0.2644830000, 0.3454010000, 0.5036630000, 0.8499090000", \
                        "0.2648760000, 0.2791250000, 0.3111840000, 0.3785600000, 0.5056370000, 0.7283480000, 1.1331800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0336561000, 0.0382632000, 0.0497864000, 0.0786697000, 0.1510950000, 0.3334320000, 0.7926440000", \
                        "0.0336531000, 0.0382658000, 0.0498281000, 0.0787014000, 0.1512830000, 0.3334530000, 0.7926550000", \
                        "0.0336360000, 0.0382830000, 0.0498130000, 0.0787800000, 0.1511030000, 0.3335170000, 0.7926410000", \
                        "0.0368330000, 0.0408820000, 0.0519550000, 0.0795280000, 0.1515270000, 0.3335720000, 0.7926450000", \
                        "0.0520420000, 0.0565780000, 0.0677880000, 0.0941450000, 0.1586900000, 0.3339950000, 0.7925860000", \
                        "0.0851150000, 0.0915250000, 0.1053520000, 0.1365290000, 0.2026990000, 0.3595370000, 0.7946200000", \
                        "0.1532000000, 0.1622100000, 0.1825800000, 0.2249300000, 0.3079900000, 0.4743100000, 0.8596100000");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.1072340000, 0.1162720000, 0.1385700000, 0.1931350000, 0.3285930000, 0.6676540000, 1.5188300000", \
                        "0.1105830000, 0.1197300000, 0.1422530000, 0.1973570000, 0.3326990000, 0.6706850000, 1.5219800000", \
                        "0.1210410000, 0.1302810000, 0.1530360000, 0.2086460000, 0.3449710000, 0.6840630000, 1.5355700000", \
                        "0.1496050000, 0.1587700000, 0.1814880000, 0.2372790000, 0.3742660000, 0.7145160000, 1.5665300000", \
                        "0.2199460000, 0.2295720000, 0.2519050000, 0.3071850000, 0.4441350000, 0.7847840000, 1.6374700000", \
                        "0.3472130000, 0.3616400000, 0.3957670000, 0.4675280000, 0.6092950000, 0.9488900000, 1.8015700000", \
                        "0.5511950000, 0.5744410000, 0.6272620000, 0.7399040000, 0.9547500000, 1.3327000000, 2.1827700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0916978000, 0.1032418000, 0.1321810000, 0.2046110000, 0.3861800000, 0.8419390000, 1.9884420000", \
                        "0.0916990000, 0.1032480000, 0.1321870000, 0.2046140000, 0.3862030000, 0.8419730000, 1.9884470000", \
                        "0.0917150000, 0.1032680000, 0.1322150000, 0.2046760000, 0.3862280000, 0.8419830000, 1.9884470000", \
                        "0.0913240000, 0.1030560000, 0.1322760000, 0.2047680000, 0.3863150000, 0.8419200000, 1.9884310000", \
                        "0.1078510000, 0.1174230000, 0.1419920000, 0.2075480000, 0.3862330000, 0.8419140000, 1.9884100000", \
                        "0.1637810000, 0.1756380000, 0.2032660000, 0.2608550000, 0.4077010000, 0.8419300000, 1.9884200000", \
                        "0.2635800000, 0.2821800000, 0.3233800000, 0.4058200000, 0.5606200000, 0.9090500000, 1.9884000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0427165000, 0.0462604000, 0.0549827000, 0.0765561000, 0.1307500000, 0.2667970000, 0.6094240000", \
                        "0.0480169000, 0.0516757000, 0.0606031000, 0.0824246000, 0.1364540000, 0.2723420000, 0.6150350000", \
                        "0.0595589000, 0.0633146000, 0.0724910000, 0.0947231000, 0.1489250000, 0.2848520000, 0.6276190000", \
                        "0.0809084000, 0.0853682000, 0.0957952000, 0.1189800000, 0.1741430000, 0.3107550000, 0.6537340000", \
                        "0.1133560000, 0.1198390000, 0.1341890000, 0.1647740000, 0.2272980000, 0.3651040000, 0.7085870000", \
                        "0.1556450000, 0.1657560000, 0.1891710000, 0.2366170000, 0.3240730000, 0.4867630000, 0.8336560000", \
                        "0.1900260000, 0.2086270000, 0.2493810000, 0.3296610000, 0.4709510000, 0.7047500000, 1.1154900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0230603000, 0.0276023000, 0.0390338000, 0.0678668000, 0.1403385000, 0.3223670000, 0.7810740000", \
                        "0.0230849000, 0.0276151000, 0.0390670000, 0.0678954000, 0.1402930000, 0.3222550000, 0.7810850000", \
                        "0.0232850000, 0.0277870000, 0.0391810000, 0.0679560000, 0.1403380000, 0.3224490000, 0.7810880000", \
                        "0.0288790000, 0.0328510000, 0.0430610000, 0.0698200000, 0.1406480000, 0.3224000000, 0.7810770000", \
                        "0.0454030000, 0.0495610000, 0.0611330000, 0.0873680000, 0.1496770000, 0.3231830000, 0.7809890000", \
                        "0.0791860000, 0.0849560000, 0.1002610000, 0.1312480000, 0.1971890000, 0.3509600000, 0.7834600000", \
                        "0.1490000000, 0.1581600000, 0.1797200000, 0.2227600000, 0.3052300000, 0.4691600000, 0.8507300000");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0333203000, 0.0377200000, 0.0482566000, 0.0734415000, 0.1355700000, 0.2921860000, 0.6860320000", \
                        "0.0387265000, 0.0431428000, 0.0538757000, 0.0795948000, 0.1418780000, 0.2974330000, 0.6914230000", \
                        "0.0528123000, 0.0570707000, 0.0676705000, 0.0935650000, 0.1566780000, 0.3134140000, 0.7076850000", \
                        "0.0835025000, 0.0892344000, 0.1014330000, 0.1270750000, 0.1904940000, 0.3481060000, 0.7428080000", \
                        "0.1339750000, 0.1435970000, 0.1639220000, 0.2022340000, 0.2697210000, 0.4274580000, 0.8227240000", \
                        "0.2155410000, 0.2318510000, 0.2664010000, 0.3311810000, 0.4390790000, 0.6118970000, 1.0070900000", \
                        "0.3483850000, 0.3751800000, 0.4326300000, 0.5416610000, 0.7238380000, 1.0027500000, 1.4341200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0348271000, 0.0409534000, 0.0563095000, 0.0945051000, 0.1875237000, 0.4103470000, 0.9638400000", \
                        "0.0348331000, 0.0409618000, 0.0563121000, 0.0945853000, 0.1875150000, 0.4103400000, 0.9638550000", \
                        "0.0356370000, 0.0411950000, 0.0563800000, 0.0944980000, 0.1875080000, 0.4102130000, 0.9638630000", \
                        "0.0491990000, 0.0527160000, 0.0636510000, 0.0964850000, 0.1875170000, 0.4102770000, 0.9638330000", \
                        "0.0907520000, 0.0942620000, 0.1025230000, 0.1238580000, 0.1961490000, 0.4102540000, 0.9638210000", \
                        "0.1694240000, 0.1734430000, 0.1836520000, 0.2094960000, 0.2651000000, 0.4322750000, 0.9638000000", \
                        "0.3011600000, 0.3082700000, 0.3257200000, 0.3658500000, 0.4459700000, 0.5918900000, 1.0104800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0409613000, 0.0449635000, 0.0545835000, 0.0773977000, 0.1328530000, 0.2701420000, 0.6137010000", \
                        "0.0453533000, 0.0493878000, 0.0591014000, 0.0821686000, 0.1374720000, 0.2744880000, 0.6181050000", \
                        "0.0564261000, 0.0604285000, 0.0701645000, 0.0934174000, 0.1491010000, 0.2863410000, 0.6300620000", \
                        "0.0822107000, 0.0868358000, 0.0971740000, 0.1200650000, 0.1760040000, 0.3137900000, 0.6577210000", \
                        "0.1198390000, 0.1271900000, 0.1428520000, 0.1759070000, 0.2389910000, 0.3766660000, 0.7207810000", \
                        "0.1689530000, 0.1795140000, 0.2045520000, 0.2567350000, 0.3538600000, 0.5227110000, 0.8665050000", \
                        "0.2184900000, 0.2360710000, 0.2756870000, 0.3579510000, 0.5118810000, 0.7748840000, 1.2045700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0337313000, 0.0383215000, 0.0498397000, 0.0786751000, 0.1510426000, 0.3335820000, 0.7925520000", \
                        "0.0336659000, 0.0382991000, 0.0498312000, 0.0786630000, 0.1512790000, 0.3334990000, 0.7926250000", \
                        "0.0329300000, 0.0375060000, 0.0494200000, 0.0787370000, 0.1510800000, 0.3335850000, 0.7926450000", \
                        "0.0418620000, 0.0455950000, 0.0550100000, 0.0807310000, 0.1510690000, 0.3333650000, 0.7925880000", \
                        "0.0645250000, 0.0702860000, 0.0832030000, 0.1088010000, 0.1658380000, 0.3340050000, 0.7926250000", \
                        "0.1071290000, 0.1158520000, 0.1337550000, 0.1702210000, 0.2381650000, 0.3770710000, 0.7942000000", \
                        "0.1836700000, 0.1971500000, 0.2260400000, 0.2827200000, 0.3818000000, 0.5538900000, 0.8976100000");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0209042559, 0.0209349774, 0.0209681478, 0.0188097395, 0.0208670042, 0.0200071903, 0.0171229015", \
                        "0.0206711518, 0.0207078327, 0.0208574176, 0.0211002771, 0.0207406857, 0.0198455865, 0.0169433534", \
                        "0.0203531461, 0.0204543164, 0.0205539655, 0.0205555675, 0.0205859137, 0.0197587834, 0.0169283673", \
                        "0.0202034751, 0.0202498427, 0.0201193063, 0.0203844293, 0.0203902280, 0.0196834203, 0.0169279499", \
                        "0.0199220682, 0.0199670860, 0.0200316867, 0.0201604871, 0.0202808897, 0.0197105364, 0.0171186553", \
                        "0.0198652037, 0.0198872116, 0.0199306140, 0.0200757715, 0.0202584033, 0.0197919943, 0.0174600782", \
                        "0.0199264168, 0.0199492782, 0.0199869868, 0.0200857464, 0.0202292131, 0.0202271463, 0.0185078932");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0029757591, 0.0029357176, 0.0031070084, 0.0041336817, 0.0032441266, 0.0033749013, 0.0035103228", \
                        "0.0024165077, 0.0030011331, 0.0028189439, 0.0035867559, 0.0030386822, 0.0031220652, 0.0032486946", \
                        "0.0026135240, 0.0024242718, 0.0020949332, 0.0025505579, 0.0029011588, 0.0030222014, 0.0031700137", \
                        "0.0021960798, 0.0022125574, 0.0025586388, 0.0025640662, 0.0027787105, 0.0029484474, 0.0031014033", \
                        "0.0019294798, 0.0020004405, 0.0020888451, 0.0022945998, 0.0025371795, 0.0027974194, 0.0030278159", \
                        "0.0018155051, 0.0018133563, 0.0018833434, 0.0020399421, 0.0022402867, 0.0026742191, 0.0029971545", \
                        "0.0019082521, 0.0018978880, 0.0019381689, 0.0020103820, 0.0021723005, 0.0024236893, 0.0027577655");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0170521415, 0.0170798013, 0.0171017666, 0.0164312686, 0.0169958982, 0.0161075273, 0.0132512123", \
                        "0.0168075900, 0.0168441319, 0.0169829159, 0.0166026608, 0.0168742622, 0.0160613498, 0.0132262998", \
                        "0.0164438833, 0.0165970879, 0.0167519267, 0.0169439263, 0.0167093369, 0.0158722338, 0.0130753467", \
                        "0.0162586433, 0.0163143941, 0.0162388459, 0.0164796441, 0.0165427198, 0.0159029919, 0.0131991055", \
                        "0.0160503150, 0.0160823324, 0.0161334982, 0.0162696057, 0.0163794914, 0.0158922821, 0.0133536096", \
                        "0.0161898567, 0.0162164434, 0.0162289696, 0.0162937416, 0.0164154392, 0.0159538085, 0.0136338820", \
                        "0.0169511267, 0.0169400671, 0.0169107035, 0.0168527045, 0.0167926677, 0.0165487538, 0.0146267788");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0006673513, 0.0009406594, 0.0014691101, 0.0047165063, 0.0009814775, 0.0009984170, 0.0010229345", \
                        "0.0009433150, 0.0011192665, 0.0008553746, 0.0011078476, 0.0010277971, 0.0010644305, 0.0010925788", \
                        "0.0003307150, 0.0003256520, 0.0003645619, 0.0011889614, 0.0009921137, 0.0010866263, 0.0011456306", \
                        "-0.0002182093, -0.0000896389, 0.0002534189, 0.0005436203, 0.0008701971, 0.0010771875, 0.0011818974", \
                        "-0.0004583849, -0.0003434920, -0.0002536775, 0.0000685406, 0.0004862156, 0.0008667867, 0.0011008749", \
                        "-0.0006509032, -0.0005889878, -0.0005033090, -0.0003045328, -0.0000057355, 0.0005823269, 0.0009941408", \
                        "-0.0004273525, -0.0004295209, -0.0004158288, -0.0003545735, -0.0001917194, 0.0001286950, 0.0005931568");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "!A1&A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0106732978, 0.0108150946, 0.0109948101, 0.0104745802, 0.0113792079, 0.0113982519, 0.0114356203", \
                        "0.0103241383, 0.0104696213, 0.0107983511, 0.0106045892, 0.0113137955, 0.0115346876, 0.0116088476", \
                        "0.0099261234, 0.0101528839, 0.0104518373, 0.0108954976, 0.0110012079, 0.0110883768, 0.0112190561", \
                        "0.0098288264, 0.0098221461, 0.0098377548, 0.0102200037, 0.0106173344, 0.0110293267, 0.0112901311", \
                        "0.0097246571, 0.0097544322, 0.0098318331, 0.0098984565, 0.0102179731, 0.0107087104, 0.0111374253", \
                        "0.0099551467, 0.0099507033, 0.0099381859, 0.0099635703, 0.0100941238, 0.0102534213, 0.0107060862", \
                        "0.0109514534, 0.0108926757, 0.0107815450, 0.0106113787, 0.0104138627, 0.0103622595, 0.0105419306");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0002163841, 0.0004226062, -0.0000258828, 0.0013151443, 0.0006435223, 0.0007206344, 0.0007328172", \
                        "-0.0000821018, -0.0000079066, -0.0001036310, 0.0006846030, 0.0005280263, 0.0005750884, 0.0006109596", \
                        "-0.0004465290, -0.0004413482, -0.0002823104, -0.0000688035, 0.0003593152, 0.0005071540, 0.0005872303", \
                        "-0.0008810919, -0.0008107988, -0.0004699342, -0.0002697119, 0.0000975964, 0.0003738500, 0.0005231781", \
                        "-0.0009071575, -0.0008800695, -0.0008045233, -0.0006275077, -0.0002694252, 0.0001320351, 0.0004013058", \
                        "-0.0006859734, -0.0006849016, -0.0007057732, -0.0006682247, -0.0005538877, -0.0001235849, 0.0002731281", \
                        "0.0003097597, 0.0002364306, 0.0001155309, -0.0000719713, -0.0002254372, -0.0002490698, -0.0000218537");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "A1&!A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0139506481, 0.0140931462, 0.0143159207, 0.0136100127, 0.0146534594, 0.0146762738, 0.0145959049", \
                        "0.0136025427, 0.0137488002, 0.0139971405, 0.0136543718, 0.0145984887, 0.0148101198, 0.0148813595", \
                        "0.0132115663, 0.0133424467, 0.0138715199, 0.0143788611, 0.0142816671, 0.0143588950, 0.0144713501", \
                        "0.0129513910, 0.0130442666, 0.0135850357, 0.0135040334, 0.0139088765, 0.0143034012, 0.0143813268", \
                        "0.0130007419, 0.0130352949, 0.0130844112, 0.0132228252, 0.0134925645, 0.0139802426, 0.0145849772", \
                        "0.0132579219, 0.0132374121, 0.0132438697, 0.0132106820, 0.0134274825, 0.0143813284, 0.0142761860", \
                        "0.0142464022, 0.0141743023, 0.0140572999, 0.0138882898, 0.0136897955, 0.0136440133, 0.0140296526");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0029369652, 0.0032076099, 0.0035493876, 0.0042499973, 0.0033993405, 0.0036311592, 0.0037585197", \
                        "0.0027219363, 0.0027413842, 0.0029283770, 0.0036578496, 0.0033248457, 0.0034738088, 0.0036318143", \
                        "0.0025129265, 0.0025026988, 0.0026060060, 0.0027573409, 0.0031564367, 0.0033924490, 0.0035998243", \
                        "0.0021208522, 0.0021470733, 0.0024461078, 0.0026016693, 0.0029492423, 0.0032873150, 0.0035465494", \
                        "0.0019019747, 0.0019387014, 0.0020533229, 0.0022795658, 0.0026264378, 0.0030650717, 0.0034395428", \
                        "0.0020459004, 0.0020193206, 0.0020911002, 0.0021492426, 0.0023228010, 0.0028274698, 0.0033075650", \
                        "0.0028406044, 0.0028277447, 0.0027596394, 0.0026698954, 0.0026154945, 0.0026899436, 0.0030105215");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "A1&A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0106396085, 0.0107916763, 0.0108986024, 0.0104297132, 0.0113360031, 0.0113588969, 0.0113960928", \
                        "0.0102443293, 0.0103532371, 0.0107233554, 0.0104541697, 0.0112234476, 0.0114335483, 0.0115097013", \
                        "0.0098893496, 0.0100987306, 0.0104359459, 0.0107801527, 0.0108744991, 0.0109652199, 0.0111022555", \
                        "0.0098289958, 0.0098127274, 0.0097961724, 0.0101412868, 0.0104867854, 0.0108848214, 0.0111525793", \
                        "0.0097482101, 0.0097745764, 0.0098412797, 0.0098806565, 0.0101410413, 0.0105722551, 0.0109870633", \
                        "0.0099917658, 0.0099861251, 0.0099696186, 0.0099842118, 0.0100836127, 0.0101760908, 0.0105647844", \
                        "0.0110059688, 0.0109467822, 0.0108335329, 0.0106584720, 0.0104478394, 0.0103598224, 0.0104649822");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0001214685, 0.0001963666, 0.0005532068, 0.0008967478, 0.0005947610, 0.0006597628, 0.0006789886", \
                        "-0.0001225044, -0.0000295749, 0.0000438735, 0.0007754114, 0.0004739325, 0.0005226927, 0.0005584500", \
                        "-0.0004803802, -0.0004890380, -0.0003427059, -0.0001251737, 0.0003035873, 0.0004506531, 0.0005327919", \
                        "-0.0009579803, -0.0008504461, -0.0004949980, -0.0003213628, 0.0000460798, 0.0003202435, 0.0004698016", \
                        "-0.0009764412, -0.0009501931, -0.0008680411, -0.0006516643, -0.0003194069, 0.0000810579, 0.0003490502", \
                        "-0.0007544430, -0.0007197474, -0.0007319106, -0.0007128418, -0.0005962296, -0.0001692729, 0.0002240171", \
                        "0.0003046841, 0.0002315464, 0.0001013177, -0.0000884264, -0.0002497991, -0.0002804659, -0.0000599709");
                }
            }
        }
    }
}
