/* sky130_fd_sc_hd__o21ai_1__ss_100C_1v60, written by python -m itty_carry.kitchar from build/kitchar/ss/sky130_fd_sc_hd__o21ai_1.json */
library ("sky130_fd_sc_hd__o21ai_1__ss_100C_1v60") {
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
    cell ("sky130_fd_sc_hd__o21ai_1") {
        area : 5.0048000000;
        cell_leakage_power : 0.0108341360;
        leakage_power () {
            when : "!A1&!A2&!B1";
            value : 0.0068936000;
        }
        leakage_power () {
            when : "!A1&!A2&B1";
            value : 0.0205753600;
        }
        leakage_power () {
            when : "!A1&A2&!B1";
            value : 0.0091116960;
        }
        leakage_power () {
            when : "!A1&A2&B1";
            value : 0.0093192160;
        }
        leakage_power () {
            when : "A1&!A2&!B1";
            value : 0.0091116960;
        }
        leakage_power () {
            when : "A1&!A2&B1";
            value : 0.0135194880;
        }
        leakage_power () {
            when : "A1&A2&!B1";
            value : 0.0091116960;
        }
        leakage_power () {
            when : "A1&A2&B1";
            value : 0.0090303360;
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
            capacitance : 0.0022959875;
            rise_capacitance : 0.0023078687;
            fall_capacitance : 0.0022841063;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0026464281;
            rise_capacitance : 0.0026672562;
            fall_capacitance : 0.0026256000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0021608875;
            rise_capacitance : 0.0021604437;
            fall_capacitance : 0.0021613312;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A1&!A2)|!B1)";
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
                    values("0.1365700000, 0.1516590000, 0.1857610000, 0.2628260000, 0.4376730000, 0.8397700000, 1.7624900000", \
                        "0.1417480000, 0.1569300000, 0.1912080000, 0.2685510000, 0.4440390000, 0.8446590000, 1.7674000000", \
                        "0.1550880000, 0.1703810000, 0.2048820000, 0.2825940000, 0.4586300000, 0.8603770000, 1.7832400000", \
                        "0.1849040000, 0.2002330000, 0.2347890000, 0.3127850000, 0.4893690000, 0.8920260000, 1.8151800000", \
                        "0.2500330000, 0.2652000000, 0.2997110000, 0.3776610000, 0.5544240000, 0.9575650000, 1.8811800000", \
                        "0.3745460000, 0.3947000000, 0.4374220000, 0.5241160000, 0.7021670000, 1.1056500000, 2.0298400000", \
                        "0.5875290000, 0.6180930000, 0.6805420000, 0.8012860000, 1.0253800000, 1.4461400000, 2.3715800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1057640000, 0.1253750000, 0.1702870000, 0.2731120000, 0.5088200000, 1.0498850000, 2.2928800000", \
                        "0.1057680000, 0.1253770000, 0.1702920000, 0.2731160000, 0.5088400000, 1.0498390000, 2.2928630000", \
                        "0.1057900000, 0.1253980000, 0.1703120000, 0.2731380000, 0.5088640000, 1.0498270000, 2.2928730000", \
                        "0.1058920000, 0.1254220000, 0.1703410000, 0.2732040000, 0.5088940000, 1.0499000000, 2.2928860000", \
                        "0.1126570000, 0.1310220000, 0.1732120000, 0.2735220000, 0.5090180000, 1.0498940000, 2.2928900000", \
                        "0.1510420000, 0.1697410000, 0.2098240000, 0.2983820000, 0.5161900000, 1.0498900000, 2.2928800000", \
                        "0.2412300000, 0.2631600000, 0.3094100000, 0.4049600000, 0.6023200000, 1.0808400000, 2.2928800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0572742000, 0.0636012000, 0.0777073000, 0.1091520000, 0.1799740000, 0.3425800000, 0.7147840000", \
                        "0.0625472000, 0.0688882000, 0.0830301000, 0.1145740000, 0.1854710000, 0.3472130000, 0.7194230000", \
                        "0.0743897000, 0.0807724000, 0.0949883000, 0.1266460000, 0.1978860000, 0.3593750000, 0.7315900000", \
                        "0.0984232000, 0.1051160000, 0.1194370000, 0.1512310000, 0.2226740000, 0.3851760000, 0.7574520000", \
                        "0.1397630000, 0.1485100000, 0.1668500000, 0.2034090000, 0.2769910000, 0.4398370000, 0.8123320000", \
                        "0.2014890000, 0.2151120000, 0.2421050000, 0.2940090000, 0.3885060000, 0.5643300000, 0.9378390000", \
                        "0.2755240000, 0.2977070000, 0.3426030000, 0.4264650000, 0.5701870000, 0.8076400000, 1.2243000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0389943000, 0.0467967000, 0.0646771000, 0.1056587000, 0.1998980000, 0.4166170000, 0.9144570000", \
                        "0.0389862000, 0.0468094000, 0.0646711000, 0.1056690000, 0.1998470000, 0.4165040000, 0.9144240000", \
                        "0.0390120000, 0.0468370000, 0.0647250000, 0.1057340000, 0.1998530000, 0.4166210000, 0.9143870000", \
                        "0.0418890000, 0.0493210000, 0.0661150000, 0.1060580000, 0.1999790000, 0.4165340000, 0.9144320000", \
                        "0.0586430000, 0.0659840000, 0.0827140000, 0.1179710000, 0.2047450000, 0.4165010000, 0.9144600000", \
                        "0.0936680000, 0.1036670000, 0.1228850000, 0.1637670000, 0.2458950000, 0.4352230000, 0.9149700000", \
                        "0.1660000000, 0.1796300000, 0.2080200000, 0.2608100000, 0.3575400000, 0.5454900000, 0.9685300000");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1228450000, 0.1380210000, 0.1722630000, 0.2495210000, 0.4246140000, 0.8267300000, 1.7494800000", \
                        "0.1259290000, 0.1413010000, 0.1758580000, 0.2535150000, 0.4292400000, 0.8297810000, 1.7526200000", \
                        "0.1359180000, 0.1514760000, 0.1864320000, 0.2647040000, 0.4412230000, 0.8431120000, 1.7661600000", \
                        "0.1638790000, 0.1793670000, 0.2143430000, 0.2929700000, 0.4702750000, 0.8734720000, 1.7970400000", \
                        "0.2344410000, 0.2494100000, 0.2838920000, 0.3620990000, 0.5394800000, 0.9434780000, 1.8678100000", \
                        "0.3671040000, 0.3904760000, 0.4378230000, 0.5270940000, 0.7036240000, 1.1069100000, 2.0315500000", \
                        "0.5800360000, 0.6166740000, 0.6911100000, 0.8312630000, 1.0736200000, 1.4893600000, 2.4119400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1057636000, 0.1253760000, 0.1702870000, 0.2731190000, 0.5088420000, 1.0498830000, 2.2928900000", \
                        "0.1057680000, 0.1253820000, 0.1702880000, 0.2731220000, 0.5088460000, 1.0498790000, 2.2928800000", \
                        "0.1057710000, 0.1253870000, 0.1703100000, 0.2731240000, 0.5088500000, 1.0498600000, 2.2928810000", \
                        "0.1057760000, 0.1254010000, 0.1703680000, 0.2732060000, 0.5089140000, 1.0499050000, 2.2928930000", \
                        "0.1190310000, 0.1359450000, 0.1754750000, 0.2734780000, 0.5089850000, 1.0498920000, 2.2928800000", \
                        "0.1783240000, 0.1970030000, 0.2359430000, 0.3130750000, 0.5181400000, 1.0498900000, 2.2928700000", \
                        "0.2866400000, 0.3145700000, 0.3697000000, 0.4704000000, 0.6480200000, 1.0895300000, 2.2928800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0483341000, 0.0543249000, 0.0678484000, 0.0985089000, 0.1686880000, 0.3304960000, 0.7020790000", \
                        "0.0536237000, 0.0597742000, 0.0735139000, 0.1044480000, 0.1746870000, 0.3360130000, 0.7076450000", \
                        "0.0650040000, 0.0713231000, 0.0853620000, 0.1166480000, 0.1874030000, 0.3484230000, 0.7201370000", \
                        "0.0868029000, 0.0940544000, 0.1091050000, 0.1408760000, 0.2120680000, 0.3742260000, 0.7461200000", \
                        "0.1211760000, 0.1311330000, 0.1513770000, 0.1905020000, 0.2657660000, 0.4286080000, 0.8009240000", \
                        "0.1672730000, 0.1834940000, 0.2154710000, 0.2731360000, 0.3730020000, 0.5523620000, 0.9260710000", \
                        "0.2111670000, 0.2394310000, 0.2938690000, 0.3894470000, 0.5444560000, 0.7901980000, 1.2115400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0289055000, 0.0366737000, 0.0545132000, 0.0954509000, 0.1895700000, 0.4059460000, 0.9034710000", \
                        "0.0289214000, 0.0366804000, 0.0545291000, 0.0954810000, 0.1896020000, 0.4060390000, 0.9034790000", \
                        "0.0290180000, 0.0367520000, 0.0545820000, 0.0955330000, 0.1895910000, 0.4059640000, 0.9034750000", \
                        "0.0341580000, 0.0409890000, 0.0571920000, 0.0961010000, 0.1897220000, 0.4059800000, 0.9034800000", \
                        "0.0512050000, 0.0591310000, 0.0756850000, 0.1107950000, 0.1956850000, 0.4060190000, 0.9034080000", \
                        "0.0873710000, 0.0971550000, 0.1174350000, 0.1581120000, 0.2396140000, 0.4261640000, 0.9040800000", \
                        "0.1615700000, 0.1762200000, 0.2049400000, 0.2577500000, 0.3531300000, 0.5392800000, 0.9595100000");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0542410000, 0.0647218000, 0.0880004000, 0.1401400000, 0.2587810000, 0.5312990000, 1.1581400000", \
                        "0.0590463000, 0.0697095000, 0.0934204000, 0.1461780000, 0.2652290000, 0.5366670000, 1.1636700000", \
                        "0.0720220000, 0.0825764000, 0.1063850000, 0.1596870000, 0.2795710000, 0.5523570000, 1.1796300000", \
                        "0.1051820000, 0.1154200000, 0.1387400000, 0.1919150000, 0.3123650000, 0.5864060000, 1.2142100000", \
                        "0.1686290000, 0.1847250000, 0.2151170000, 0.2695740000, 0.3896220000, 0.6642640000, 1.2928500000", \
                        "0.2720310000, 0.2990000000, 0.3496290000, 0.4356890000, 0.5714990000, 0.8454400000, 1.4743500000", \
                        "0.4404740000, 0.4850290000, 0.5694280000, 0.7133160000, 0.9369250000, 1.2673100000, 1.8950500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0710585000, 0.0866016000, 0.1209908000, 0.1963530000, 0.3642980000, 0.7476970000, 1.6297270000", \
                        "0.0710528000, 0.0865948000, 0.1209814000, 0.1963550000, 0.3643010000, 0.7476270000, 1.6297200000", \
                        "0.0710260000, 0.0865620000, 0.1209660000, 0.1963600000, 0.3643420000, 0.7476350000, 1.6297130000", \
                        "0.0771280000, 0.0900770000, 0.1215700000, 0.1963680000, 0.3643260000, 0.7477220000, 1.6297570000", \
                        "0.1162470000, 0.1228580000, 0.1442920000, 0.2052350000, 0.3644230000, 0.7476500000, 1.6297410000", \
                        "0.2011700000, 0.2107920000, 0.2315560000, 0.2745650000, 0.3959390000, 0.7481400000, 1.6297300000", \
                        "0.3429100000, 0.3587800000, 0.3917800000, 0.4558300000, 0.5705500000, 0.8342600000, 1.6323300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0447102000, 0.0511225000, 0.0653443000, 0.0968861000, 0.1677870000, 0.3303510000, 0.7025720000", \
                        "0.0493960000, 0.0558473000, 0.0701523000, 0.1018490000, 0.1728770000, 0.3347930000, 0.7070280000", \
                        "0.0607254000, 0.0671893000, 0.0815688000, 0.1134210000, 0.1847600000, 0.3467550000, 0.7190390000", \
                        "0.0872524000, 0.0942710000, 0.1086380000, 0.1403890000, 0.2119320000, 0.3744260000, 0.7467990000", \
                        "0.1273050000, 0.1382870000, 0.1602230000, 0.2011690000, 0.2750190000, 0.4376260000, 0.8100490000", \
                        "0.1792800000, 0.1967110000, 0.2314420000, 0.2956110000, 0.4049850000, 0.5841000000, 0.9560010000", \
                        "0.2331760000, 0.2605420000, 0.3161490000, 0.4184220000, 0.5915940000, 0.8668770000, 1.2947700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0390453000, 0.0468353000, 0.0646883000, 0.1056642000, 0.1999060000, 0.4164860000, 0.9144400000", \
                        "0.0390107000, 0.0468335000, 0.0647032000, 0.1056846000, 0.1999150000, 0.4166230000, 0.9144670000", \
                        "0.0384410000, 0.0463610000, 0.0645970000, 0.1057180000, 0.1999230000, 0.4165510000, 0.9144580000", \
                        "0.0467950000, 0.0530110000, 0.0685000000, 0.1063390000, 0.2000770000, 0.4165990000, 0.9144450000", \
                        "0.0723920000, 0.0803290000, 0.0977540000, 0.1299540000, 0.2085480000, 0.4165400000, 0.9144660000", \
                        "0.1192500000, 0.1312950000, 0.1551580000, 0.1991450000, 0.2777740000, 0.4466700000, 0.9145400000", \
                        "0.2046100000, 0.2247400000, 0.2627500000, 0.3278600000, 0.4364400000, 0.6199500000, 0.9977500000");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0106754055, 0.0106883091, 0.0107077548, 0.0107084504, 0.0105155179, 0.0099516296, 0.0082720679", \
                        "0.0105843279, 0.0106029473, 0.0106417096, 0.0106226941, 0.0104782183, 0.0098467726, 0.0082374384", \
                        "0.0104614831, 0.0104834732, 0.0105511150, 0.0105467256, 0.0103944788, 0.0098320256, 0.0082470235", \
                        "0.0103163542, 0.0103389239, 0.0104903795, 0.0104706647, 0.0103762839, 0.0098396797, 0.0082819791", \
                        "0.0102834600, 0.0103135055, 0.0103525869, 0.0104073455, 0.0103523245, 0.0098914005, 0.0083919059", \
                        "0.0102814159, 0.0102856560, 0.0103323192, 0.0103466336, 0.0104078092, 0.0099839434, 0.0087071879", \
                        "0.0102995093, 0.0103049472, 0.0103391930, 0.0103725189, 0.0104293429, 0.0102972651, 0.0091908075");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0013394991, 0.0013785256, 0.0011525116, 0.0014404068, 0.0014492187, 0.0015164981, 0.0015760055", \
                        "0.0012532798, 0.0011061728, 0.0013097110, 0.0013534472, 0.0014076607, 0.0014102558, 0.0014524714", \
                        "0.0011836418, 0.0012033259, 0.0012841246, 0.0012776874, 0.0013276481, 0.0013727181, 0.0014212584", \
                        "0.0011095447, 0.0011495203, 0.0010969566, 0.0012036608, 0.0012815213, 0.0013465203, 0.0013966146", \
                        "0.0009505760, 0.0009867860, 0.0010286286, 0.0011108854, 0.0011961118, 0.0012914132, 0.0013580978", \
                        "0.0008600651, 0.0008728936, 0.0009171289, 0.0010144319, 0.0010847019, 0.0012617560, 0.0012852259", \
                        "0.0009239567, 0.0009299842, 0.0009437658, 0.0009946269, 0.0010657568, 0.0011567922, 0.0012653629");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0095618052, 0.0095784887, 0.0095977265, 0.0095810672, 0.0094166678, 0.0088291407, 0.0072159494", \
                        "0.0094253933, 0.0094545800, 0.0095000860, 0.0095076250, 0.0093448825, 0.0087944394, 0.0072112063", \
                        "0.0092209265, 0.0092531902, 0.0093841864, 0.0093975807, 0.0092913540, 0.0087049564, 0.0071401618", \
                        "0.0090230713, 0.0090599380, 0.0092066632, 0.0092473757, 0.0092078060, 0.0087203765, 0.0071967827", \
                        "0.0089572644, 0.0089844350, 0.0090352521, 0.0091139468, 0.0091139566, 0.0087195487, 0.0072729891", \
                        "0.0090268913, 0.0090350580, 0.0090595290, 0.0090708860, 0.0091239717, 0.0087506330, 0.0074949286", \
                        "0.0093716117, 0.0093635433, 0.0093458822, 0.0093177362, 0.0092911471, 0.0090707436, 0.0079166093");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0001659696, 0.0002112963, -0.0001305993, 0.0002001418, 0.0002181843, 0.0002360331, 0.0002353838", \
                        "0.0002327261, -0.0001151335, 0.0003625717, 0.0002107834, 0.0002188045, 0.0002651933, 0.0002760750", \
                        "-0.0000348939, -0.0004951641, -0.0000460408, 0.0001580963, 0.0002383657, 0.0002714858, 0.0002982650", \
                        "-0.0003380798, -0.0002724601, -0.0001936809, 0.0000171555, 0.0001706534, 0.0002665252, 0.0003135090", \
                        "-0.0006048805, -0.0005288145, -0.0004171649, -0.0002159994, -0.0000071407, 0.0001683675, 0.0002723167", \
                        "-0.0007089591, -0.0006748658, -0.0006144263, -0.0004495443, -0.0002610729, 0.0000219469, 0.0001457093", \
                        "-0.0006108024, -0.0006121158, -0.0005945042, -0.0005404652, -0.0004221849, -0.0002264597, 0.0000078220");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "!A1&A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0055783311, 0.0056428026, 0.0057211518, 0.0057815837, 0.0058499210, 0.0058335822, 0.0057398954", \
                        "0.0054130646, 0.0054989276, 0.0056172899, 0.0057312609, 0.0057870786, 0.0058775023, 0.0058142858", \
                        "0.0051920165, 0.0052607140, 0.0054685740, 0.0055908900, 0.0057192961, 0.0057213798, 0.0056836898", \
                        "0.0050305324, 0.0050790906, 0.0052419324, 0.0053705688, 0.0055605677, 0.0056831815, 0.0056967003", \
                        "0.0050212519, 0.0050395865, 0.0050655824, 0.0051701188, 0.0053420526, 0.0055383594, 0.0056306193", \
                        "0.0051150954, 0.0051072934, 0.0051089678, 0.0051043001, 0.0052059567, 0.0053170650, 0.0055186853", \
                        "0.0054828828, 0.0054429800, 0.0053929563, 0.0053180716, 0.0052647457, 0.0052810271, 0.0053511547");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0004505637, 0.0005011253, 0.0007230474, 0.0005899128, 0.0006032810, 0.0006292471, 0.0006423443", \
                        "0.0004345263, 0.0004607737, 0.0005371563, 0.0005571385, 0.0005818042, 0.0005946144, 0.0006013722", \
                        "0.0003081950, 0.0003692496, 0.0003803291, 0.0004956140, 0.0005548381, 0.0005758925, 0.0005926122", \
                        "0.0001477991, 0.0002092793, 0.0002431392, 0.0003860815, 0.0004875585, 0.0005470805, 0.0005800081", \
                        "0.0000325504, 0.0000587805, 0.0001281932, 0.0002404235, 0.0003765631, 0.0004852436, 0.0005503064", \
                        "0.0000787128, 0.0000864383, 0.0000984157, 0.0001637513, 0.0002479625, 0.0004084536, 0.0004682704", \
                        "0.0004593171, 0.0004275127, 0.0003689226, 0.0003181759, 0.0002968257, 0.0003379447, 0.0004321975");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "A1&!A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0071698298, 0.0072343749, 0.0073090054, 0.0073665909, 0.0074253938, 0.0073961244, 0.0072790638", \
                        "0.0070064493, 0.0070834555, 0.0072111560, 0.0073166602, 0.0073608115, 0.0074409574, 0.0073705506", \
                        "0.0067459022, 0.0068911762, 0.0070134879, 0.0071761879, 0.0072943078, 0.0072843934, 0.0072323635", \
                        "0.0067487349, 0.0067696650, 0.0068920061, 0.0069566704, 0.0071374307, 0.0072456164, 0.0072287046", \
                        "0.0066116415, 0.0066433509, 0.0066444269, 0.0067643070, 0.0069241035, 0.0069306311, 0.0071692414", \
                        "0.0066972333, 0.0067086952, 0.0067081623, 0.0067661264, 0.0072174712, 0.0067168139, 0.0070667021", \
                        "0.0070657577, 0.0070327452, 0.0069879260, 0.0069084405, 0.0068517429, 0.0066820222, 0.0069153276");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0017867657, 0.0017486273, 0.0020177138, 0.0018597326, 0.0018761252, 0.0019482337, 0.0020288662", \
                        "0.0017548969, 0.0018002785, 0.0017797759, 0.0018223779, 0.0018827977, 0.0019301864, 0.0019780954", \
                        "0.0016332189, 0.0016717767, 0.0016708767, 0.0017766251, 0.0018555835, 0.0019059107, 0.0019664270", \
                        "0.0015116969, 0.0015484432, 0.0015340930, 0.0016862518, 0.0017958095, 0.0018852333, 0.0019576668", \
                        "0.0013751842, 0.0014045321, 0.0014649517, 0.0015574674, 0.0016946086, 0.0018284055, 0.0019216439", \
                        "0.0013402672, 0.0013837957, 0.0013940845, 0.0014752496, 0.0015739299, 0.0017625576, 0.0018496321", \
                        "0.0016620981, 0.0016497631, 0.0016212738, 0.0016044727, 0.0016161931, 0.0016875736, 0.0018061302");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "A1&A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0055409018, 0.0056003061, 0.0056875922, 0.0057450977, 0.0058071578, 0.0058028665, 0.0057001198", \
                        "0.0053591812, 0.0054456629, 0.0055512043, 0.0056669574, 0.0057248516, 0.0058104925, 0.0057411913", \
                        "0.0051429267, 0.0051834614, 0.0053918607, 0.0055094550, 0.0056379744, 0.0056412218, 0.0056037049", \
                        "0.0050086911, 0.0050395002, 0.0051974933, 0.0052974674, 0.0054689840, 0.0056049197, 0.0056232782", \
                        "0.0050092984, 0.0050249223, 0.0050422768, 0.0051287019, 0.0052759271, 0.0054496895, 0.0055378009", \
                        "0.0051115403, 0.0051024983, 0.0050975319, 0.0050951345, 0.0051763521, 0.0052491156, 0.0054274448", \
                        "0.0054866819, 0.0054462653, 0.0053945643, 0.0053162937, 0.0052690680, 0.0052505199, 0.0052882640");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0005478078, 0.0005807256, 0.0003580607, 0.0005884893, 0.0006026139, 0.0006301822, 0.0006424242", \
                        "0.0004344829, 0.0004649578, 0.0005231667, 0.0005568948, 0.0005822214, 0.0005945839, 0.0006016140", \
                        "0.0003130846, 0.0003701207, 0.0003837266, 0.0004954971, 0.0005546080, 0.0005744769, 0.0005920437", \
                        "0.0001603003, 0.0002131264, 0.0002466038, 0.0003864534, 0.0004882814, 0.0005466162, 0.0005798249", \
                        "0.0000492470, 0.0000726466, 0.0001345410, 0.0002481385, 0.0003764875, 0.0004859634, 0.0005506792", \
                        "0.0000871702, 0.0000961881, 0.0001043555, 0.0001676622, 0.0002525285, 0.0004107690, 0.0004699879", \
                        "0.0004717059, 0.0004456173, 0.0003828767, 0.0003303183, 0.0003067317, 0.0003456524, 0.0004377051");
                }
            }
        }
    }
}
