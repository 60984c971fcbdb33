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
            capacitance : 0.0057163594;
            rise_capacitance : 0.0057164688;
            fall_capacitance : 0.0057162500;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("PI") {
            direction : "input";
            capacitance : 0.0034967125;
            rise_capacitance : 0.0034716062;
            fall_capacitance : 0.0035218187;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("GJ") {
            direction : "input";
            capacitance : 0.0041191781;
            rise_capacitance : 0.0041071688;
            fall_capacitance : 0.0041311875;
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
                        "0.1710260000, 0.1794450000, 0.1973720000, 0.2321400000, 0.3059380000, 0.4957990000, 0.9295890000", \
                        "0.2596870000, 0.2733290000, 0.3009480000, 0.3555220000, 0.4531700000, 0.6459650000, 1.0795700000", \
                        "0.3815790000, 0.4028950000, 0.4476870000, 0.5350880000, 0.6906360000, 0.9668300000, 1.4274400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0821639000, 0.0903532000, 0.1091063000, 0.1594219000, 0.2718860000, 0.5252040000, 1.1048760000", \
                        "0.0818672000, 0.0901215000, 0.1089716000, 0.1592675000, 0.2718450000, 0.5251440000, 1.1048710000", \
                        "0.0800760000, 0.0886470000, 0.1079760000, 0.1585550000, 0.2716990000, 0.5252000000, 1.1048560000", \
                        "0.0814810000, 0.0889040000, 0.1067240000, 0.1554470000, 0.2707140000, 0.5251540000, 1.1048850000", \
                        "0.1093080000, 0.1168150000, 0.1330320000, 0.1714650000, 0.2715110000, 0.5246150000, 1.1048800000", \
                        "0.1590180000, 0.1681170000, 0.1905490000, 0.2371690000, 0.3269840000, 0.5387920000, 1.1047300000", \
                        "0.2633900000, 0.2788300000, 0.3101300000, 0.3703700000, 0.4814600000, 0.6877000000, 1.1532700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0728187000, 0.0800491000, 0.0955459000, 0.1285730000, 0.2008690000, 0.3662510000, 0.7439760000", \
                        "0.0757997000, 0.0832120000, 0.0993016000, 0.1334830000, 0.2071910000, 0.3725220000, 0.7506920000", \
                        "0.0852138000, 0.0925431000, 0.1087840000, 0.1438750000, 0.2193080000, 0.3858420000, 0.7646750000", \
                        "0.1119530000, 0.1188510000, 0.1345760000, 0.1695930000, 0.2461770000, 0.4147720000, 0.7951170000", \
                        "0.1665980000, 0.1763830000, 0.1965720000, 0.2351090000, 0.3109190000, 0.4808460000, 0.8629770000", \
                        "0.2494230000, 0.2647660000, 0.2963200000, 0.3563150000, 0.4608840000, 0.6372140000, 1.0200600000", \
                        "0.3733680000, 0.3976840000, 0.4476270000, 0.5426940000, 0.7077420000, 0.9734150000, 1.3894800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0690798000, 0.0773075000, 0.0961386000, 0.1389640000, 0.2359570000, 0.4568850000, 0.9638060000", \
                        "0.0690358000, 0.0772752000, 0.0961210000, 0.1389500000, 0.2359580000, 0.4567420000, 0.9638150000", \
                        "0.0687500000, 0.0770660000, 0.0960100000, 0.1389300000, 0.2359600000, 0.4568940000, 0.9638160000", \
                        "0.0706360000, 0.0780710000, 0.0958160000, 0.1386740000, 0.2359600000, 0.4567500000, 0.9637520000", \
                        "0.1045750000, 0.1094270000, 0.1211690000, 0.1531040000, 0.2386010000, 0.4568660000, 0.9637370000", \
                        "0.1792430000, 0.1866060000, 0.2023290000, 0.2342320000, 0.2980480000, 0.4747580000, 0.9637900000", \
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
                        "0.2372500000, 0.2451170000, 0.2623750000, 0.2998080000, 0.3834450000, 0.5732440000, 1.0069300000", \
                        "0.3620120000, 0.3732170000, 0.3972490000, 0.4459070000, 0.5407660000, 0.7318120000, 1.1660900000", \
                        "0.5573070000, 0.5761470000, 0.6158060000, 0.6936610000, 0.8348490000, 1.0803600000, 1.5289000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0851410000, 0.0939650000, 0.1145160000, 0.1622570000, 0.2724200000, 0.5252210000, 1.1048860000", \
                        "0.0851960000, 0.0940080000, 0.1145410000, 0.1622820000, 0.2724350000, 0.5251280000, 1.1048740000", \
                        "0.0852890000, 0.0940880000, 0.1145840000, 0.1622770000, 0.2723850000, 0.5252360000, 1.1048750000", \
                        "0.0853120000, 0.0940930000, 0.1146500000, 0.1623720000, 0.2724710000, 0.5252180000, 1.1048140000", \
                        "0.0914560000, 0.0995940000, 0.1185620000, 0.1638980000, 0.2727270000, 0.5251930000, 1.1048690000", \
                        "0.1322480000, 0.1407750000, 0.1591850000, 0.1997770000, 0.2937560000, 0.5292300000, 1.1048400000", \
                        "0.2274600000, 0.2379600000, 0.2615800000, 0.3111500000, 0.4111000000, 0.6132600000, 1.1268300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1299370000, 0.1372700000, 0.1536740000, 0.1899050000, 0.2698050000, 0.4488800000, 0.8544380000", \
                        "0.1343230000, 0.1416720000, 0.1581080000, 0.1944470000, 0.2744340000, 0.4527710000, 0.8583350000", \
                        "0.1450460000, 0.1524340000, 0.1689510000, 0.2054390000, 0.2857200000, 0.4644230000, 0.8700650000", \
                        "0.1705310000, 0.1779260000, 0.1945490000, 0.2312610000, 0.3119770000, 0.4913960000, 0.8972480000", \
                        "0.2328180000, 0.2398050000, 0.2556750000, 0.2921510000, 0.3731130000, 0.5531520000, 0.9594520000", \
                        "0.3475510000, 0.3579840000, 0.3805730000, 0.4272040000, 0.5174230000, 0.6968770000, 1.1032800000", \
                        "0.5088850000, 0.5245980000, 0.5590650000, 0.6300810000, 0.7671420000, 1.0125800000, 1.4378900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1147503000, 0.1236627000, 0.1439070000, 0.1897450000, 0.2940700000, 0.5335620000, 1.0842510000", \
                        "0.1147480000, 0.1236640000, 0.1439060000, 0.1897470000, 0.2941130000, 0.5334700000, 1.0842580000", \
                        "0.1146590000, 0.1235990000, 0.1438690000, 0.1897150000, 0.2941460000, 0.5336040000, 1.0842390000", \
                        "0.1131340000, 0.1224100000, 0.1431640000, 0.1895340000, 0.2940920000, 0.5335620000, 1.0842630000", \
                        "0.1223480000, 0.1303330000, 0.1486890000, 0.1915270000, 0.2933340000, 0.5335420000, 1.0842410000", \
                        "0.1789450000, 0.1880890000, 0.2073250000, 0.2478610000, 0.3319480000, 0.5438020000, 1.0842200000", \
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
                        "0.2313360000, 0.2385060000, 0.2537140000, 0.2866050000, 0.3594290000, 0.5234110000, 0.8974510000", \
                        "0.3498820000, 0.3594520000, 0.3800600000, 0.4225920000, 0.5068840000, 0.6740260000, 1.0485200000", \
                        "0.5386360000, 0.5540940000, 0.5866650000, 0.6523920000, 0.7746640000, 0.9932250000, 1.3915100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0864020000, 0.0940140000, 0.1117390000, 0.1529670000, 0.2483620000, 0.4679880000, 0.9723280000", \
                        "0.0863950000, 0.0940060000, 0.1117420000, 0.1529740000, 0.2483930000, 0.4679360000, 0.9723100000", \
                        "0.0863650000, 0.0939860000, 0.1117320000, 0.1530000000, 0.2484190000, 0.4679780000, 0.9723240000", \
                        "0.0862380000, 0.0939390000, 0.1117190000, 0.1530190000, 0.2483880000, 0.4679040000, 0.9722830000", \
                        "0.0931710000, 0.1005300000, 0.1167980000, 0.1558310000, 0.2488520000, 0.4679910000, 0.9722600000", \
                        "0.1309810000, 0.1380400000, 0.1550970000, 0.1922670000, 0.2739320000, 0.4758800000, 0.9723300000", \
                        "0.2176600000, 0.2270200000, 0.2477900000, 0.2922500000, 0.3831200000, 0.5678600000, 1.0075200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1479830000, 0.1553100000, 0.1716930000, 0.2078980000, 0.2878710000, 0.4668290000, 0.8723860000", \
                        "0.1526840000, 0.1600280000, 0.1764570000, 0.2127810000, 0.2927790000, 0.4708670000, 0.8764180000", \
                        "0.1632740000, 0.1706580000, 0.1871820000, 0.2236930000, 0.3041410000, 0.4824390000, 0.8880750000", \
                        "0.1859060000, 0.1933970000, 0.2099930000, 0.2467440000, 0.3275630000, 0.5071150000, 0.9130060000", \
                        "0.2375820000, 0.2449940000, 0.2614790000, 0.2982460000, 0.3795660000, 0.5598420000, 0.9663120000", \
                        "0.3375200000, 0.3466800000, 0.3670260000, 0.4101710000, 0.4986260000, 0.6808600000, 1.0884400000", \
                        "0.4978760000, 0.5112620000, 0.5401930000, 0.6004550000, 0.7185370000, 0.9417880000, 1.3697200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1147710000, 0.1236770000, 0.1439030000, 0.1897370000, 0.2940690000, 0.5335830000, 1.0842510000", \
                        "0.1147730000, 0.1236830000, 0.1439100000, 0.1897280000, 0.2941000000, 0.5335150000, 1.0842470000", \
                        "0.1147710000, 0.1236800000, 0.1439090000, 0.1897520000, 0.2940840000, 0.5335770000, 1.0842180000", \
                        "0.1145030000, 0.1235650000, 0.1438710000, 0.1897970000, 0.2940810000, 0.5336120000, 1.0842440000", \
                        "0.1192550000, 0.1280540000, 0.1473460000, 0.1918210000, 0.2940380000, 0.5334990000, 1.0842520000", \
                        "0.1542350000, 0.1629870000, 0.1819410000, 0.2243310000, 0.3173040000, 0.5412040000, 1.0842400000", \
                        "0.2352400000, 0.2460100000, 0.2698600000, 0.3194200000, 0.4196900000, 0.6285600000, 1.1200500000");
                }
            }
            internal_power () {
                related_pin : "GI";
                when : "!PI&!GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0171626658, 0.0172037528, 0.0172540749, 0.0172934511, 0.0173029317, 0.0172805250, 0.0172612002", \
                        "0.0170040546, 0.0170576416, 0.0171391756, 0.0172145847, 0.0172251438, 0.0172985406, 0.0172940481", \
                        "0.0168084971, 0.0168656256, 0.0169624213, 0.0170814481, 0.0171507289, 0.0170713453, 0.0170802779", \
                        "0.0166186744, 0.0166600560, 0.0167500150, 0.0168863728, 0.0170286612, 0.0171260919, 0.0171774058", \
                        "0.0165177364, 0.0165449660, 0.0166138833, 0.0166706493, 0.0168412990, 0.0170360834, 0.0171508034", \
                        "0.0165911241, 0.0165939087, 0.0166122492, 0.0166485659, 0.0167215965, 0.0168779934, 0.0170497756", \
                        "0.0171065836, 0.0170779844, 0.0170222775, 0.0169457271, 0.0168808683, 0.0168806247, 0.0169641177");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0031027098, -0.0029450458, -0.0027188048, -0.0024978973, -0.0023085083, -0.0022048961, -0.0021580938", \
                        "-0.0035893814, -0.0034042603, -0.0030889769, -0.0027002178, -0.0024063420, -0.0021264970, -0.0020091790", \
                        "-0.0042365006, -0.0040587558, -0.0037314375, -0.0032052420, -0.0026445109, -0.0022994637, -0.0020594664", \
                        "-0.0048891359, -0.0047678027, -0.0045075967, -0.0040114117, -0.0032927618, -0.0026113361, -0.0021530167", \
                        "-0.0053356812, -0.0052715500, -0.0051347735, -0.0048029526, -0.0041978854, -0.0033498584, -0.0025856712", \
                        "-0.0054161584, -0.0053891263, -0.0053443798, -0.0052208411, -0.0049036044, -0.0042604478, -0.0033592260", \
                        "-0.0049265294, -0.0049400413, -0.0049772264, -0.0050072772, -0.0049803024, -0.0047675724, -0.0041937636");
                }
            }
            internal_power () {
                related_pin : "GI";
                when : "!PI&GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0171153349, 0.0171481349, 0.0171808745, 0.0171695421, 0.0170116919, 0.0164380023, 0.0148196682", \
                        "0.0169607809, 0.0170079064, 0.0170707661, 0.0170994515, 0.0169664794, 0.0164850117, 0.0148906931", \
                        "0.0167706506, 0.0168218665, 0.0169036133, 0.0169805028, 0.0169110126, 0.0163562588, 0.0147922991", \
                        "0.0165911890, 0.0166326837, 0.0167095231, 0.0168106046, 0.0168265587, 0.0164475985, 0.0149623558", \
                        "0.0164964140, 0.0165192526, 0.0165644107, 0.0166289943, 0.0167108691, 0.0164718784, 0.0151440020", \
                        "0.0165750483, 0.0165811804, 0.0165885254, 0.0166262143, 0.0166598546, 0.0165370412, 0.0154796675", \
                        "0.0170625399, 0.0170348393, 0.0169837186, 0.0169138228, 0.0168501092, 0.0167589244, 0.0160865383");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0029999896, -0.0028390141, -0.0026141699, -0.0024011667, -0.0022246881, -0.0020768874, -0.0020301888", \
                        "-0.0033844899, -0.0031908734, -0.0028690172, -0.0024741828, -0.0021644577, -0.0018604295, -0.0017440007", \
                        "-0.0039226307, -0.0037499470, -0.0033941768, -0.0028484580, -0.0022852816, -0.0019232898, -0.0016889237", \
                        "-0.0045647085, -0.0044159353, -0.0041092232, -0.0035562902, -0.0027927580, -0.0021073617, -0.0016631492", \
                        "-0.0050969006, -0.0050128330, -0.0048264492, -0.0044054492, -0.0036726958, -0.0027485439, -0.0019885937", \
                        "-0.0052964366, -0.0052662828, -0.0051864339, -0.0049982029, -0.0045586593, -0.0037235811, -0.0027062405", \
                        "-0.0048878877, -0.0049015607, -0.0049211438, -0.0049235590, -0.0048310302, -0.0044694534, -0.0036633529");
                }
            }
            internal_power () {
                related_pin : "GI";
                when : "PI&!GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0200425024, 0.0200741239, 0.0201179117, 0.0201526616, 0.0201332596, 0.0199475193, 0.0193646187", \
                        "0.0199235903, 0.0199629897, 0.0200259403, 0.0200888238, 0.0200824388, 0.0199845860, 0.0194207803", \
                        "0.0197700687, 0.0198116969, 0.0198859615, 0.0199819490, 0.0200233550, 0.0198276729, 0.0192825767", \
                        "0.0196019766, 0.0196389203, 0.0197115701, 0.0198245967, 0.0199295763, 0.0198873062, 0.0193983908", \
                        "0.0194907986, 0.0195161796, 0.0195496341, 0.0196350737, 0.0197898046, 0.0198462207, 0.0194555832", \
                        "0.0195429894, 0.0195466216, 0.0195720355, 0.0196143072, 0.0196959362, 0.0197871485, 0.0195387622", \
                        "0.0200186239, 0.0199988408, 0.0199626756, 0.0199090916, 0.0198670515, 0.0198695684, 0.0197346573");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0029880989, -0.0028285940, -0.0025996059, -0.0023748300, -0.0022038346, -0.0020644339, -0.0020175136", \
                        "-0.0033970934, -0.0032047907, -0.0028755383, -0.0024903883, -0.0021806125, -0.0018752973, -0.0017578882", \
                        "-0.0039887543, -0.0037854564, -0.0034406282, -0.0029023482, -0.0023363589, -0.0019791307, -0.0017416563", \
                        "-0.0046213582, -0.0044828338, -0.0041863476, -0.0036480284, -0.0028904178, -0.0022020633, -0.0017549841", \
                        "-0.0051632272, -0.0050817769, -0.0048947565, -0.0045041310, -0.0037965962, -0.0028848310, -0.0021184419", \
                        "-0.0053208696, -0.0052873808, -0.0052280967, -0.0050549418, -0.0046438806, -0.0038628972, -0.0028722865", \
                        "-0.0048880731, -0.0049063594, -0.0049283450, -0.0049367706, -0.0048651633, -0.0045479893, -0.0038069822");
                }
            }
            internal_power () {
                related_pin : "PI";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0188696593, 0.0188773141, 0.0188714462, 0.0188272368, 0.0186368611, 0.0180340910, 0.0163265043", \
                        "0.0187914794, 0.0188094257, 0.0188293741, 0.0188037048, 0.0186392565, 0.0181460660, 0.0164536859", \
                        "0.0186622301, 0.0186868345, 0.0187249432, 0.0187418703, 0.0186137509, 0.0180783307, 0.0164051170", \
                        "0.0185241865, 0.0185455727, 0.0185846598, 0.0186269064, 0.0185548953, 0.0180473933, 0.0164328481", \
                        "0.0184254122, 0.0184414946, 0.0184721308, 0.0185054639, 0.0184900769, 0.0180929011, 0.0166001224", \
                        "0.0183970296, 0.0184139416, 0.0184281534, 0.0184467942, 0.0184520527, 0.0182278028, 0.0169847301", \
                        "0.0183745676, 0.0183854736, 0.0183928342, 0.0184181291, 0.0184561903, 0.0184067531, 0.0176323679");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0067096284, 0.0067269464, 0.0067676230, 0.0068464082, 0.0070978757, 0.0073267626, 0.0075700352", \
                        "0.0066026333, 0.0066350802, 0.0066841158, 0.0068387791, 0.0069521694, 0.0072049380, 0.0074571245", \
                        "0.0064524959, 0.0064894229, 0.0065454589, 0.0066826808, 0.0068840106, 0.0070881973, 0.0073643053", \
                        "0.0062152472, 0.0062500546, 0.0063288490, 0.0064796451, 0.0067087544, 0.0069892170, 0.0072909147", \
                        "0.0059128776, 0.0059568620, 0.0060421698, 0.0062042840, 0.0064679238, 0.0068174867, 0.0071764667", \
                        "0.0058258260, 0.0058443970, 0.0058972961, 0.0060086267, 0.0062325250, 0.0065907071, 0.0070161059", \
                        "0.0062324111, 0.0062293388, 0.0062354360, 0.0062539133, 0.0063236549, 0.0065203778, 0.0068778167");
                }
            }
            internal_power () {
                related_pin : "GJ";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0231461328, 0.0231523885, 0.0231542036, 0.0231566844, 0.0231130629, 0.0229530253, 0.0223520447", \
                        "0.0230762685, 0.0230867671, 0.0231045501, 0.0231090371, 0.0230776068, 0.0230169690, 0.0224156550", \
                        "0.0229978361, 0.0230118125, 0.0230383283, 0.0230710604, 0.0230622157, 0.0229114316, 0.0223109549", \
                        "0.0229204727, 0.0229346593, 0.0229655422, 0.0230083087, 0.0230181383, 0.0228620186, 0.0222886579", \
                        "0.0228569180, 0.0228721780, 0.0228958894, 0.0229378887, 0.0229930315, 0.0229213546, 0.0224060903", \
                        "0.0228654948, 0.0228929407, 0.0228935727, 0.0229169984, 0.0229650071, 0.0229749371, 0.0225818439", \
                        "0.0228814505, 0.0228992192, 0.0229031599, 0.0229315598, 0.0229864115, 0.0230406788, 0.0228630858");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0054927612, 0.0055225585, 0.0055808491, 0.0056806406, 0.0059109990, 0.0061352102, 0.0063798770", \
                        "0.0053577222, 0.0053808333, 0.0054448454, 0.0055709698, 0.0057260703, 0.0059335058, 0.0061821499", \
                        "0.0051420692, 0.0051865666, 0.0052491373, 0.0053964739, 0.0056036890, 0.0058215709, 0.0060964199", \
                        "0.0048872278, 0.0049227474, 0.0050073858, 0.0051620749, 0.0054099424, 0.0056897681, 0.0059968112", \
                        "0.0045760007, 0.0046243660, 0.0047061704, 0.0048822821, 0.0051395858, 0.0055010203, 0.0058730928", \
                        "0.0044103902, 0.0044266847, 0.0044997460, 0.0046354136, 0.0048784277, 0.0052450132, 0.0056894651", \
                        "0.0045794285, 0.0045832798, 0.0046159756, 0.0046789388, 0.0048179580, 0.0050860267, 0.0054911840");
                }
            }
        }
    }
}
