/* itc_gryi_1__ss_100C_1v60, written by python -m itty_carry.liberty from build/char/ss/itc_gryi_1.json */
library ("itc_gryi_1__ss_100C_1v60") {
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
    cell ("itc_gryi_1") {
        area : 15.0144000000;
        cell_leakage_power : 0.0211557060;
        leakage_power () {
            when : "!GI&!PI&!GJ";
            value : 0.0159346080;
        }
        leakage_power () {
            when : "!GI&!PI&GJ";
            value : 0.0180977600;
        }
        leakage_power () {
            when : "!GI&PI&!GJ";
            value : 0.0254739200;
        }
        leakage_power () {
            when : "!GI&PI&GJ";
            value : 0.0417315200;
        }
        leakage_power () {
            when : "GI&!PI&!GJ";
            value : 0.0171740800;
        }
        leakage_power () {
            when : "GI&!PI&GJ";
            value : 0.0171748800;
        }
        leakage_power () {
            when : "GI&PI&!GJ";
            value : 0.0171748800;
        }
        leakage_power () {
            when : "GI&PI&GJ";
            value : 0.0164840000;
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
            capacitance : 0.0057163563;
            rise_capacitance : 0.0057164688;
            fall_capacitance : 0.0057162437;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("PI") {
            direction : "input";
            capacitance : 0.0034961219;
            rise_capacitance : 0.0034708437;
            fall_capacitance : 0.0035214000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("GJ") {
            direction : "input";
            capacitance : 0.0041184781;
            rise_capacitance : 0.0041063563;
            fall_capacitance : 0.0041306000;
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
                    values("0.0637718000, 0.0704982000, 0.0854353000, 0.1182750000, 0.1976880000, 0.3863000000, 0.8191780000", \
                        "0.0678375000, 0.0745962000, 0.0896418000, 0.1226620000, 0.2018990000, 0.3895480000, 0.8225410000", \
                        "0.0796622000, 0.0863394000, 0.1013480000, 0.1345080000, 0.2135490000, 0.4021950000, 0.8352980000", \
                        "0.1105140000, 0.1163820000, 0.1304090000, 0.1631260000, 0.2413250000, 0.4308410000, 0.8642660000", \
                        "0.1711100000, 0.1794640000, 0.1973180000, 0.2321680000, 0.3059380000, 0.4957990000, 0.9295890000", \
                        "0.2596650000, 0.2732290000, 0.3009280000, 0.3555620000, 0.4531700000, 0.6459650000, 1.0795700000", \
                        "0.3815790000, 0.4028950000, 0.4476870000, 0.5350880000, 0.6906360000, 0.9668300000, 1.4274400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0821639000, 0.0903532000, 0.1091063000, 0.1517147000, 0.2718860000, 0.5252040000, 1.1048760000", \
                        "0.0818672000, 0.0901215000, 0.1089716000, 0.1516943000, 0.2718450000, 0.5251440000, 1.1048710000", \
                        "0.0800760000, 0.0886470000, 0.1079760000, 0.1512760000, 0.2716990000, 0.5252000000, 1.1048560000", \
                        "0.0814810000, 0.0889040000, 0.1064300000, 0.1483870000, 0.2707140000, 0.5251540000, 1.1048850000", \
                        "0.1092410000, 0.1167240000, 0.1291630000, 0.1628750000, 0.2715090000, 0.5246150000, 1.1048800000", \
                        "0.1588430000, 0.1681880000, 0.1878010000, 0.2287230000, 0.3057170000, 0.5387920000, 1.1047300000", \
                        "0.2631200000, 0.2767300000, 0.3053100000, 0.3600100000, 0.4603700000, 0.6877000000, 1.1532700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0728187000, 0.0800491000, 0.0955459000, 0.1285730000, 0.2008690000, 0.3662510000, 0.7439760000", \
                        "0.0757997000, 0.0832120000, 0.0993016000, 0.1334830000, 0.2071910000, 0.3725220000, 0.7506920000", \
                        "0.0852138000, 0.0925431000, 0.1087840000, 0.1438750000, 0.2193080000, 0.3858420000, 0.7646750000", \
                        "0.1119530000, 0.1188510000, 0.1345760000, 0.1695930000, 0.2461770000, 0.4147720000, 0.7951170000", \
                        "0.1665790000, 0.1763740000, 0.1965560000, 0.2351080000, 0.3109190000, 0.4808460000, 0.8629770000", \
                        "0.2494210000, 0.2647490000, 0.2963280000, 0.3563210000, 0.4608840000, 0.6372140000, 1.0200600000", \
                        "0.3733680000, 0.3976840000, 0.4476270000, 0.5426940000, 0.7077420000, 0.9734150000, 1.3894800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0690798000, 0.0773075000, 0.0961386000, 0.1389640000, 0.2359570000, 0.4568850000, 0.9638060000", \
                        "0.0690358000, 0.0772752000, 0.0961210000, 0.1389500000, 0.2359580000, 0.4567420000, 0.9638150000", \
                        "0.0687500000, 0.0770660000, 0.0960100000, 0.1389300000, 0.2359600000, 0.4568940000, 0.9638160000", \
                        "0.0542260000, 0.0611290000, 0.0779770000, 0.1194570000, 0.2154180000, 0.4567500000, 0.9637520000", \
                        "0.1046180000, 0.1094750000, 0.1211780000, 0.1335820000, 0.2178220000, 0.4355990000, 0.9637370000", \
                        "0.1791240000, 0.1865930000, 0.2023500000, 0.2342610000, 0.2768060000, 0.4531280000, 0.9423000000", \
                        "0.3080300000, 0.3191200000, 0.3429100000, 0.3908500000, 0.4804200000, 0.6380700000, 1.0235800000");
                }
            }
            timing () {
                related_pin : "PI";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1137040000, 0.1211630000, 0.1377380000, 0.1744800000, 0.2570510000, 0.4454090000, 0.8782160000", \
                        "0.1195460000, 0.1270810000, 0.1438150000, 0.1808080000, 0.2634640000, 0.4507300000, 0.8836280000", \
                        "0.1333450000, 0.1409300000, 0.1577940000, 0.1950700000, 0.2781990000, 0.4666200000, 0.8996160000", \
                        "0.1660690000, 0.1735740000, 0.1904380000, 0.2278710000, 0.3114080000, 0.5007010000, 0.9339630000", \
                        "0.2372450000, 0.2451150000, 0.2623750000, 0.2997750000, 0.3834450000, 0.5732440000, 1.0069300000", \
                        "0.3619670000, 0.3732810000, 0.3972520000, 0.4459050000, 0.5407660000, 0.7318120000, 1.1660900000", \
                        "0.5573070000, 0.5761470000, 0.6158060000, 0.6936610000, 0.8348490000, 1.0803600000, 1.5289000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0851410000, 0.0939650000, 0.1145160000, 0.1622570000, 0.2724200000, 0.5252210000, 1.1048860000", \
                        "0.0851960000, 0.0940080000, 0.1145410000, 0.1622820000, 0.2724350000, 0.5251280000, 1.1048740000", \
                        "0.0852890000, 0.0940880000, 0.1145840000, 0.1622770000, 0.2723850000, 0.5252360000, 1.1048750000", \
                        "0.0853120000, 0.0940930000, 0.1146500000, 0.1623720000, 0.2724710000, 0.5252180000, 1.1048140000", \
                        "0.0914040000, 0.0996120000, 0.1185930000, 0.1640390000, 0.2727270000, 0.5251930000, 1.1048690000", \
                        "0.1321500000, 0.1408490000, 0.1591100000, 0.1997950000, 0.2937560000, 0.5292300000, 1.1048400000", \
                        "0.2274600000, 0.2379600000, 0.2615800000, 0.3111500000, 0.4111000000, 0.6132600000, 1.1268300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1299370000, 0.1372700000, 0.1536740000, 0.1899050000, 0.2698050000, 0.4488800000, 0.8544380000", \
                        "0.1343230000, 0.1416720000, 0.1581080000, 0.1944470000, 0.2744340000, 0.4527710000, 0.8583350000", \
                        "0.1450460000, 0.1524340000, 0.1689510000, 0.2054390000, 0.2857200000, 0.4644230000, 0.8700650000", \
                        "0.1705310000, 0.1779260000, 0.1945490000, 0.2312610000, 0.3119770000, 0.4913960000, 0.8972480000", \
                        "0.2327800000, 0.2398090000, 0.2556750000, 0.2920600000, 0.3731130000, 0.5531520000, 0.9594520000", \
                        "0.3477500000, 0.3579010000, 0.3805300000, 0.4272110000, 0.5174230000, 0.6968770000, 1.1032800000", \
                        "0.5088850000, 0.5245980000, 0.5590650000, 0.6300810000, 0.7671420000, 1.0125800000, 1.4378900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1147503000, 0.1236627000, 0.1439070000, 0.1897450000, 0.2940700000, 0.5335620000, 1.0842510000", \
                        "0.1147480000, 0.1236640000, 0.1439060000, 0.1897470000, 0.2941130000, 0.5334700000, 1.0842580000", \
                        "0.1146590000, 0.1235990000, 0.1438690000, 0.1897150000, 0.2941460000, 0.5336040000, 1.0842390000", \
                        "0.1131340000, 0.1224100000, 0.1431640000, 0.1895340000, 0.2940920000, 0.5335620000, 1.0842630000", \
                        "0.1222850000, 0.1303530000, 0.1487030000, 0.1917230000, 0.2933350000, 0.5335420000, 1.0842410000", \
                        "0.1787370000, 0.1881640000, 0.2072800000, 0.2478290000, 0.3319480000, 0.5438020000, 1.0842200000", \
                        "0.2838600000, 0.2974000000, 0.3261100000, 0.3828100000, 0.4890800000, 0.6838400000, 1.1363900000");
                }
            }
            timing () {
                related_pin : "GJ";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1103600000, 0.1169780000, 0.1317000000, 0.1641700000, 0.2361700000, 0.3993320000, 0.7730580000", \
                        "0.1162980000, 0.1229360000, 0.1377120000, 0.1702900000, 0.2423990000, 0.4041390000, 0.7778740000", \
                        "0.1305580000, 0.1372210000, 0.1520540000, 0.1847630000, 0.2571850000, 0.4202420000, 0.7940040000", \
                        "0.1632220000, 0.1698650000, 0.1847430000, 0.2175460000, 0.2902270000, 0.4539470000, 0.8278170000", \
                        "0.2313990000, 0.2385020000, 0.2537140000, 0.2866250000, 0.3594290000, 0.5234110000, 0.8974510000", \
                        "0.3500000000, 0.3593980000, 0.3800290000, 0.4225780000, 0.5068840000, 0.6740260000, 1.0485200000", \
                        "0.5386360000, 0.5540940000, 0.5866650000, 0.6523920000, 0.7746640000, 0.9932250000, 1.3915100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0864020000, 0.0940140000, 0.1117390000, 0.1529670000, 0.2483620000, 0.4679880000, 0.9723280000", \
                        "0.0863950000, 0.0940060000, 0.1117420000, 0.1529740000, 0.2483930000, 0.4679360000, 0.9723100000", \
                        "0.0863650000, 0.0939860000, 0.1117320000, 0.1530000000, 0.2484190000, 0.4679780000, 0.9723240000", \
                        "0.0862380000, 0.0939390000, 0.1117190000, 0.1530190000, 0.2483880000, 0.4679040000, 0.9722830000", \
                        "0.0932250000, 0.1005180000, 0.1168090000, 0.1559190000, 0.2488530000, 0.4679910000, 0.9722600000", \
                        "0.1310050000, 0.1381350000, 0.1550530000, 0.1922500000, 0.2739320000, 0.4758800000, 0.9723300000", \
                        "0.2176600000, 0.2270200000, 0.2477900000, 0.2922500000, 0.3831200000, 0.5678600000, 1.0075200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1479830000, 0.1553100000, 0.1716930000, 0.2078980000, 0.2878710000, 0.4668290000, 0.8723860000", \
                        "0.1526840000, 0.1600280000, 0.1764570000, 0.2127810000, 0.2927790000, 0.4708670000, 0.8764180000", \
                        "0.1632740000, 0.1706580000, 0.1871820000, 0.2236930000, 0.3041410000, 0.4824390000, 0.8880750000", \
                        "0.1859060000, 0.1933970000, 0.2099930000, 0.2467440000, 0.3275630000, 0.5071150000, 0.9130060000", \
                        "0.2375900000, 0.2449960000, 0.2614790000, 0.2984100000, 0.3795660000, 0.5598420000, 0.9663120000", \
                        "0.3374160000, 0.3467860000, 0.3670780000, 0.4101980000, 0.4986260000, 0.6808600000, 1.0884400000", \
                        "0.4978760000, 0.5112620000, 0.5401930000, 0.6004550000, 0.7185370000, 0.9417880000, 1.3697200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1147710000, 0.1236770000, 0.1439030000, 0.1897370000, 0.2940690000, 0.5335830000, 1.0842510000", \
                        "0.1147730000, 0.1236830000, 0.1439100000, 0.1897280000, 0.2941000000, 0.5335150000, 1.0842470000", \
                        "0.1147710000, 0.1236800000, 0.1439090000, 0.1897520000, 0.2940840000, 0.5335770000, 1.0842180000", \
                        "0.1145030000, 0.1235650000, 0.1438710000, 0.1897970000, 0.2940810000, 0.5336120000, 1.0842440000", \
                        "0.1192650000, 0.1280030000, 0.1473090000, 0.1914020000, 0.2940380000, 0.5334990000, 1.0842520000", \
                        "0.1544250000, 0.1627770000, 0.1819840000, 0.2243610000, 0.3173040000, 0.5412040000, 1.0842400000", \
                        "0.2352400000, 0.2460100000, 0.2698600000, 0.3194200000, 0.4196900000, 0.6285600000, 1.1200500000");
                }
            }
            internal_power () {
                related_pin : "GI";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0199454765, 0.0199837749, 0.0200405625, 0.0201017605, 0.0170057858, 0.0167160433, 0.0160515771", \
                        "0.0198312307, 0.0198765887, 0.0199521388, 0.0200375744, 0.0169606248, 0.0167565726, 0.0161061608", \
                        "0.0196853840, 0.0197327907, 0.0198179805, 0.0199346542, 0.0169056050, 0.0166178824, 0.0159856952", \
                        "0.0195313016, 0.0195728829, 0.0196547535, 0.0197845581, 0.0168220711, 0.0166875896, 0.0161055810", \
                        "0.0194430631, 0.0194713985, 0.0195097377, 0.0196084398, 0.0167076613, 0.0166666574, 0.0161715399", \
                        "0.0195195132, 0.0195226144, 0.0195515292, 0.0195964105, 0.0196950417, 0.0166555949, 0.0162847717", \
                        "0.0200083978, 0.0199874971, 0.0199529811, 0.0199021333, 0.0198666263, 0.0167948298, 0.0165339776");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0029890060, -0.0028291723, -0.0026002448, -0.0023649342, -0.0022038695, -0.0020626700, -0.0020116698", \
                        "-0.0033992575, -0.0032050032, -0.0028762831, -0.0024905789, -0.0021795472, -0.0018737803, -0.0017536106", \
                        "-0.0039882246, -0.0038023622, -0.0034411660, -0.0029020315, -0.0023363847, -0.0019779551, -0.0017375546", \
                        "-0.0045643971, -0.0044159934, -0.0041093680, -0.0035562974, -0.0027927625, -0.0022009117, -0.0017507689", \
                        "-0.0051628386, -0.0050821450, -0.0048955587, -0.0044106111, -0.0036727027, -0.0027479655, -0.0021149749", \
                        "-0.0053200836, -0.0052876262, -0.0052262000, -0.0050516870, -0.0045586358, -0.0037233636, -0.0027194898", \
                        "-0.0048880333, -0.0049063846, -0.0049264575, -0.0049356450, -0.0048649512, -0.0045479015, -0.0038019923");
                }
            }
            internal_power () {
                related_pin : "PI";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0186786133, 0.0186938262, 0.0187047939, 0.0187043972, 0.0186276345, 0.0183879747, 0.0177169489", \
                        "0.0186086424, 0.0186334559, 0.0186689825, 0.0186816440, 0.0186306204, 0.0184937661, 0.0178304907", \
                        "0.0184969036, 0.0185278691, 0.0185781409, 0.0186228732, 0.0186054483, 0.0184153238, 0.0177678748", \
                        "0.0183927552, 0.0184174937, 0.0184650290, 0.0185314869, 0.0185476085, 0.0183650139, 0.0177495076", \
                        "0.0183530837, 0.0183688540, 0.0184024002, 0.0184447518, 0.0184846172, 0.0183586903, 0.0178055002", \
                        "0.0183915053, 0.0183980093, 0.0184173210, 0.0184332023, 0.0184497638, 0.0183949382, 0.0179448465", \
                        "0.0183802400, 0.0183845960, 0.0183968226, 0.0184210986, 0.0184561998, 0.0184601056, 0.0181865330");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0065644440, 0.0065952147, 0.0066686990, 0.0067775973, 0.0070955445, 0.0073703090, 0.0076440617", \
                        "0.0064810147, 0.0065070223, 0.0065864074, 0.0067843530, 0.0069498714, 0.0072482950, 0.0075323454", \
                        "0.0063131408, 0.0063617605, 0.0064501826, 0.0066345521, 0.0068817253, 0.0071313838, 0.0074385702", \
                        "0.0060845843, 0.0061330634, 0.0062377510, 0.0064292495, 0.0067066536, 0.0070310440, 0.0073641881", \
                        "0.0057978376, 0.0058527788, 0.0059596553, 0.0061525968, 0.0064659498, 0.0068568014, 0.0072470461", \
                        "0.0057381512, 0.0057691547, 0.0058293272, 0.0059675968, 0.0062307727, 0.0066266030, 0.0070813399", \
                        "0.0061809346, 0.0061851404, 0.0061941637, 0.0062262065, 0.0063220775, 0.0065490901, 0.0069342179");
                }
            }
            internal_power () {
                related_pin : "GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0229872264, 0.0230062809, 0.0230324929, 0.0230778289, 0.0231081179, 0.0231207250, 0.0229797169", \
                        "0.0229230812, 0.0229455142, 0.0229869953, 0.0230321281, 0.0230728118, 0.0231805815, 0.0230302019", \
                        "0.0228558380, 0.0228823063, 0.0229288975, 0.0229888222, 0.0230579483, 0.0230670428, 0.0229206265", \
                        "0.0228016543, 0.0228247801, 0.0228732436, 0.0229463074, 0.0230141384, 0.0230098860, 0.0228730380", \
                        "0.0227795256, 0.0227998651, 0.0228357066, 0.0229004245, 0.0229901670, 0.0230421903, 0.0229322102", \
                        "0.0228463709, 0.0228571928, 0.0228788002, 0.0229116781, 0.0229638701, 0.0230466621, 0.0229821779", \
                        "0.0228719213, 0.0228786157, 0.0228955739, 0.0229300318, 0.0229866130, 0.0230659726, 0.0230731880");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0053292333, 0.0053790950, 0.0054720009, 0.0055555033, 0.0059085722, 0.0061800458, 0.0064540304", \
                        "0.0051794127, 0.0052395150, 0.0053362382, 0.0055133800, 0.0057244670, 0.0059779729, 0.0062618181", \
                        "0.0049892460, 0.0050446444, 0.0051456198, 0.0053258767, 0.0056012908, 0.0058672213, 0.0061717592", \
                        "0.0047466126, 0.0047972760, 0.0049103026, 0.0051089653, 0.0054077469, 0.0057327169, 0.0060713676", \
                        "0.0044571755, 0.0045177103, 0.0046236593, 0.0048301241, 0.0051375132, 0.0055405801, 0.0059441862", \
                        "0.0043168256, 0.0043510202, 0.0044290362, 0.0045805882, 0.0048766914, 0.0052807751, 0.0057524111", \
                        "0.0045229124, 0.0045377967, 0.0045714871, 0.0046484414, 0.0048161936, 0.0051131628, 0.0055454751");
                }
            }
        }
    }
}
