/* sky130_fd_sc_hd__o21ai_1__tt_025C_1v80, written by python -m itty_carry.kitchar from build/kitchar/tt/sky130_fd_sc_hd__o21ai_1.json */
library ("sky130_fd_sc_hd__o21ai_1__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__o21ai_1") {
        area : 5.0048000000;
        cell_leakage_power : 0.0077776717;
        leakage_power () {
            when : "!A1&!A2&!B1";
            value : 0.0033530400;
        }
        leakage_power () {
            when : "!A1&!A2&B1";
            value : 0.0110698020;
        }
        leakage_power () {
            when : "!A1&A2&!B1";
            value : 0.0034452360;
        }
        leakage_power () {
            when : "!A1&A2&B1";
            value : 0.0117883440;
        }
        leakage_power () {
            when : "A1&!A2&!B1";
            value : 0.0034452360;
        }
        leakage_power () {
            when : "A1&!A2&B1";
            value : 0.0138868020;
        }
        leakage_power () {
            when : "A1&A2&!B1";
            value : 0.0034452360;
        }
        leakage_power () {
            when : "A1&A2&B1";
            value : 0.0117876780;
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
            capacitance : 0.0023464694;
            rise_capacitance : 0.0023576167;
            fall_capacitance : 0.0023353222;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0026973778;
            rise_capacitance : 0.0027142611;
            fall_capacitance : 0.0026804944;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0022143750;
            rise_capacitance : 0.0022146056;
            fall_capacitance : 0.0022141444;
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
                    values("0.0926032000, 0.1029630000, 0.1263620000, 0.1792690000, 0.2992600000, 0.5758380000, 1.2104400000", \
                        "0.0975596000, 0.1080130000, 0.1316060000, 0.1848270000, 0.3055060000, 0.5810610000, 1.2157200000", \
                        "0.1097760000, 0.1202560000, 0.1439480000, 0.1974030000, 0.3185520000, 0.5945030000, 1.2293100000", \
                        "0.1368970000, 0.1473070000, 0.1709010000, 0.2243730000, 0.3457330000, 0.6227860000, 1.2579000000", \
                        "0.1934370000, 0.2054820000, 0.2314560000, 0.2853810000, 0.4068000000, 0.6840470000, 1.3195500000", \
                        "0.2938960000, 0.3107340000, 0.3450320000, 0.4139230000, 0.5469910000, 0.8249680000, 1.4609500000", \
                        "0.4623540000, 0.4880480000, 0.5406840000, 0.6414590000, 0.8221430000, 1.1453800000, 1.7867600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0734551000, 0.0871708000, 0.1185988000, 0.1906070000, 0.3557650000, 0.7349070000, 1.6063260000", \
                        "0.0734632000, 0.0871790000, 0.1186070000, 0.1906100000, 0.3557770000, 0.7349690000, 1.6063290000", \
                        "0.0734730000, 0.0872030000, 0.1186330000, 0.1906410000, 0.3557980000, 0.7350010000, 1.6063180000", \
                        "0.0744900000, 0.0876760000, 0.1187720000, 0.1907130000, 0.3558720000, 0.7349680000, 1.6063260000", \
                        "0.0899120000, 0.1019500000, 0.1294370000, 0.1957310000, 0.3560590000, 0.7349990000, 1.6063260000", \
                        "0.1312710000, 0.1443220000, 0.1738300000, 0.2361330000, 0.3783180000, 0.7376300000, 1.6063200000", \
                        "0.2124200000, 0.2303100000, 0.2671800000, 0.3406800000, 0.4866300000, 0.8033800000, 1.6160400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0349432000, 0.0388275000, 0.0474381000, 0.0665011000, 0.1092170000, 0.2074720000, 0.4321430000", \
                        "0.0395916000, 0.0434865000, 0.0521186000, 0.0712145000, 0.1139570000, 0.2111900000, 0.4358720000", \
                        "0.0491947000, 0.0530963000, 0.0617452000, 0.0809750000, 0.1240910000, 0.2221370000, 0.4468240000", \
                        "0.0659259000, 0.0708294000, 0.0809941000, 0.1017060000, 0.1451190000, 0.2433430000, 0.4681180000", \
                        "0.0884676000, 0.0956697000, 0.1100640000, 0.1381900000, 0.1902310000, 0.2913740000, 0.5166200000", \
                        "0.1077820000, 0.1194430000, 0.1426730000, 0.1865890000, 0.2627900000, 0.3911280000, 0.6271130000", \
                        "0.0994706000, 0.1182930000, 0.1564640000, 0.2274590000, 0.3488740000, 0.5430080000, 0.8513920000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0231440000, 0.0278341000, 0.0385802000, 0.0632493000, 0.1199008000, 0.2506030000, 0.5505630000", \
                        "0.0231383000, 0.0278454000, 0.0385907000, 0.0632480000, 0.1199283000, 0.2505820000, 0.5504990000", \
                        "0.0238690000, 0.0284330000, 0.0388470000, 0.0633450000, 0.1201150000, 0.2505120000, 0.5505640000", \
                        "0.0311780000, 0.0356690000, 0.0450300000, 0.0670400000, 0.1211190000, 0.2506560000, 0.5505480000", \
                        "0.0501400000, 0.0550680000, 0.0665520000, 0.0882340000, 0.1362920000, 0.2549430000, 0.5504520000", \
                        "0.0852780000, 0.0925040000, 0.1073100000, 0.1364040000, 0.1898440000, 0.2983350000, 0.5642530000", \
                        "0.1502300000, 0.1615600000, 0.1838600000, 0.2259100000, 0.2985200000, 0.4256300000, 0.6736100000");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0828758000, 0.0933585000, 0.1169410000, 0.1700660000, 0.2902170000, 0.5667140000, 1.2013500000", \
                        "0.0859715000, 0.0966155000, 0.1205120000, 0.1740650000, 0.2950100000, 0.5702720000, 1.2050700000", \
                        "0.0963077000, 0.1069420000, 0.1309530000, 0.1848860000, 0.3064840000, 0.5830030000, 1.2180400000", \
                        "0.1244210000, 0.1348370000, 0.1586070000, 0.2123550000, 0.3342240000, 0.6117430000, 1.2473000000", \
                        "0.1871470000, 0.1998990000, 0.2263790000, 0.2797530000, 0.4008970000, 0.6784010000, 1.3143700000", \
                        "0.2903140000, 0.3101270000, 0.3498110000, 0.4253060000, 0.5594470000, 0.8351140000, 1.4702400000", \
                        "0.4617410000, 0.4907000000, 0.5502230000, 0.6648030000, 0.8673590000, 1.2020300000, 1.8343100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0734562000, 0.0871714000, 0.1186011000, 0.1906120000, 0.3557650000, 0.7349640000, 1.6063010000", \
                        "0.0734604000, 0.0871757000, 0.1186080000, 0.1906210000, 0.3557750000, 0.7349130000, 1.6063060000", \
                        "0.0734760000, 0.0871970000, 0.1186280000, 0.1906390000, 0.3558010000, 0.7349320000, 1.6063200000", \
                        "0.0756480000, 0.0883860000, 0.1186490000, 0.1906460000, 0.3558570000, 0.7349780000, 1.6062980000", \
                        "0.1014710000, 0.1125950000, 0.1369990000, 0.1986210000, 0.3559650000, 0.7349760000, 1.6062980000", \
                        "0.1528340000, 0.1685840000, 0.2004070000, 0.2622070000, 0.3903140000, 0.7372200000, 1.6063200000", \
                        "0.2355600000, 0.2603700000, 0.3092400000, 0.3981900000, 0.5502600000, 0.8369300000, 1.6163400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0299087000, 0.0335913000, 0.0418423000, 0.0604134000, 0.1028000000, 0.2005390000, 0.4248690000", \
                        "0.0344366000, 0.0382341000, 0.0466478000, 0.0653856000, 0.1077640000, 0.2048000000, 0.4291540000", \
                        "0.0433322000, 0.0474126000, 0.0560686000, 0.0751190000, 0.1179740000, 0.2157700000, 0.4402170000", \
                        "0.0563674000, 0.0619235000, 0.0732234000, 0.0950846000, 0.1387880000, 0.2369110000, 0.4615170000", \
                        "0.0709056000, 0.0796502000, 0.0967097000, 0.1279740000, 0.1824630000, 0.2846130000, 0.5098890000", \
                        "0.0764862000, 0.0908258000, 0.1187470000, 0.1682140000, 0.2499870000, 0.3823600000, 0.6200360000", \
                        "0.0439681000, 0.0678539000, 0.1141300000, 0.1953710000, 0.3265300000, 0.5286100000, 0.8419870000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0167112000, 0.0213747000, 0.0321272000, 0.0568488000, 0.1135548000, 0.2441330000, 0.5438440000", \
                        "0.0167478000, 0.0214160000, 0.0321335000, 0.0568692000, 0.1136414000, 0.2442690000, 0.5439140000", \
                        "0.0184026000, 0.0225580000, 0.0327410000, 0.0569760000, 0.1136640000, 0.2441900000, 0.5438720000", \
                        "0.0269170000, 0.0310290000, 0.0405220000, 0.0616840000, 0.1151660000, 0.2440680000, 0.5439400000", \
                        "0.0460130000, 0.0512400000, 0.0621660000, 0.0851230000, 0.1316690000, 0.2492530000, 0.5439670000", \
                        "0.0809570000, 0.0887440000, 0.1039840000, 0.1328930000, 0.1861860000, 0.2940720000, 0.5581760000", \
                        "0.1497400000, 0.1607300000, 0.1827500000, 0.2238500000, 0.2961300000, 0.4221000000, 0.6693000000");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0371407000, 0.0446873000, 0.0613263000, 0.0981530000, 0.1812900000, 0.3722710000, 0.8108200000", \
                        "0.0417714000, 0.0492883000, 0.0660946000, 0.1034040000, 0.1870410000, 0.3772550000, 0.8160150000", \
                        "0.0546908000, 0.0619550000, 0.0784979000, 0.1158970000, 0.2001900000, 0.3913410000, 0.8303870000", \
                        "0.0838267000, 0.0927834000, 0.1099050000, 0.1466960000, 0.2309950000, 0.4230590000, 0.8626420000", \
                        "0.1319550000, 0.1461570000, 0.1731080000, 0.2199730000, 0.3043670000, 0.4963180000, 0.9363160000", \
                        "0.2110340000, 0.2336450000, 0.2767400000, 0.3513330000, 0.4705620000, 0.6678640000, 1.1072100000", \
                        "0.3493400000, 0.3831110000, 0.4491160000, 0.5667870000, 0.7572060000, 1.0463200000, 1.5048500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0503494000, 0.0608899000, 0.0844440000, 0.1369424000, 0.2554400000, 0.5271320000, 1.1521780000", \
                        "0.0503430000, 0.0608841000, 0.0844426000, 0.1369376000, 0.2554410000, 0.5271510000, 1.1521480000", \
                        "0.0512330000, 0.0610290000, 0.0844400000, 0.1369730000, 0.2555020000, 0.5271350000, 1.1521560000", \
                        "0.0642180000, 0.0713260000, 0.0901020000, 0.1377390000, 0.2554640000, 0.5270990000, 1.1521650000", \
                        "0.1036590000, 0.1102010000, 0.1239540000, 0.1595630000, 0.2605080000, 0.5271760000, 1.1521200000", \
                        "0.1692470000, 0.1792260000, 0.1997430000, 0.2395190000, 0.3182650000, 0.5421470000, 1.1521700000", \
                        "0.2719100000, 0.2878800000, 0.3217500000, 0.3859000000, 0.4953600000, 0.6839100000, 1.1915400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0274865000, 0.0314417000, 0.0401317000, 0.0592433000, 0.1020740000, 0.2002860000, 0.4249790000", \
                        "0.0318213000, 0.0357850000, 0.0445275000, 0.0637670000, 0.1066660000, 0.2045970000, 0.4292960000", \
                        "0.0425851000, 0.0464093000, 0.0549684000, 0.0742432000, 0.1173560000, 0.2151010000, 0.4398470000", \
                        "0.0593690000, 0.0653125000, 0.0769420000, 0.0989068000, 0.1419380000, 0.2399710000, 0.4647280000", \
                        "0.0779014000, 0.0869261000, 0.1050400000, 0.1385600000, 0.1964090000, 0.2971560000, 0.5216940000", \
                        "0.0904471000, 0.1043600000, 0.1326440000, 0.1844370000, 0.2736930000, 0.4178070000, 0.6538370000", \
                        "0.0725046000, 0.0938632000, 0.1367560000, 0.2173310000, 0.3560280000, 0.5789880000, 0.9248030000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0231812000, 0.0278549000, 0.0385917000, 0.0632400000, 0.1199583000, 0.2505430000, 0.5504610000", \
                        "0.0229087000, 0.0277215000, 0.0385381000, 0.0632668000, 0.1200231000, 0.2507200000, 0.5504860000", \
                        "0.0252735000, 0.0293850000, 0.0392595000, 0.0631730000, 0.1200130000, 0.2506220000, 0.5504770000", \
                        "0.0370920000, 0.0421370000, 0.0516830000, 0.0711130000, 0.1219830000, 0.2505210000, 0.5505640000", \
                        "0.0594760000, 0.0668660000, 0.0802330000, 0.1045010000, 0.1484720000, 0.2582450000, 0.5505110000", \
                        "0.0990930000, 0.1089400000, 0.1289990000, 0.1646010000, 0.2251350000, 0.3284030000, 0.5727230000", \
                        "0.1669200000, 0.1833000000, 0.2149000000, 0.2699500000, 0.3603500000, 0.5043000000, 0.7443000000");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0134604241, 0.0134777330, 0.0134907225, 0.0133241782, 0.0132563440, 0.0125107880, 0.0104347201", \
                        "0.0133049118, 0.0133301587, 0.0133733867, 0.0133182564, 0.0132771272, 0.0124529403, 0.0103885159", \
                        "0.0131728786, 0.0132278948, 0.0131379159, 0.0131458611, 0.0130737140, 0.0123433094, 0.0103137075", \
                        "0.0129583576, 0.0129879835, 0.0130404425, 0.0131478955, 0.0130615166, 0.0124668679, 0.0105004195", \
                        "0.0129273256, 0.0130051008, 0.0130130821, 0.0130756731, 0.0130319961, 0.0124943960, 0.0106378649", \
                        "0.0129361064, 0.0130018499, 0.0129965485, 0.0130806078, 0.0130488826, 0.0127678537, 0.0110133703", \
                        "0.0133838284, 0.0134009057, 0.0133505594, 0.0133498454, 0.0133374000, 0.0131517166, 0.0119669955");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0013755473, 0.0013975538, 0.0013784908, 0.0017434532, 0.0014546060, 0.0015395200, 0.0016032898", \
                        "0.0012131858, 0.0013084490, 0.0013335948, 0.0012464753, 0.0013806318, 0.0014032919, 0.0014394107", \
                        "0.0010525989, 0.0011532444, 0.0013247011, 0.0014086615, 0.0013038289, 0.0013306977, 0.0013981963", \
                        "0.0010206969, 0.0010540453, 0.0011103842, 0.0011400146, 0.0012254378, 0.0013060294, 0.0013725530", \
                        "0.0008062948, 0.0008329722, 0.0009298635, 0.0010030936, 0.0011100566, 0.0012446171, 0.0013373910", \
                        "0.0008163763, 0.0008534717, 0.0008926646, 0.0009223754, 0.0010564687, 0.0011290836, 0.0013399379", \
                        "0.0013374774, 0.0013050405, 0.0012853363, 0.0012285573, 0.0011948170, 0.0012401720, 0.0012885538");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0119495013, 0.0119793377, 0.0120146833, 0.0117641434, 0.0118121170, 0.0110637359, 0.0089861032", \
                        "0.0117037560, 0.0117517761, 0.0118136988, 0.0119670042, 0.0117275500, 0.0110048277, 0.0089857954", \
                        "0.0114684273, 0.0115374170, 0.0115144917, 0.0115810546, 0.0116071531, 0.0108775645, 0.0088859765", \
                        "0.0112280952, 0.0112573818, 0.0113318916, 0.0114712386, 0.0114586258, 0.0108962843, 0.0089919413", \
                        "0.0112583700, 0.0113219192, 0.0113213104, 0.0113794805, 0.0113696153, 0.0109052080, 0.0091215011", \
                        "0.0116428724, 0.0116544779, 0.0116180335, 0.0116033822, 0.0115002161, 0.0111479585, 0.0094215781", \
                        "0.0127889481, 0.0127398229, 0.0126434105, 0.0124977102, 0.0122935030, 0.0118553107, 0.0104247501");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0000664854, -0.0000512988, -0.0000120887, 0.0003045843, 0.0001021336, 0.0001201526, 0.0001405290", \
                        "-0.0002477473, -0.0001584486, 0.0000077802, -0.0000183601, 0.0000887890, 0.0001742876, 0.0001846832", \
                        "-0.0005620162, -0.0004623245, -0.0001855602, 0.0000341630, 0.0000740893, 0.0001309593, 0.0001838676", \
                        "-0.0007850510, -0.0007133210, -0.0005253478, -0.0003127322, -0.0000662556, 0.0000930955, 0.0001860607", \
                        "-0.0010703760, -0.0009621182, -0.0008540370, -0.0006320143, -0.0003482773, -0.0000608113, 0.0001107780", \
                        "-0.0009505900, -0.0009786676, -0.0009179337, -0.0008444373, -0.0006125791, -0.0003488680, -0.0000046476", \
                        "-0.0002970150, -0.0003648410, -0.0004528675, -0.0005440338, -0.0005784249, -0.0004391389, -0.0002185621");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "!A1&A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0068113195, 0.0069312261, 0.0070925752, 0.0069344910, 0.0073648157, 0.0073719474, 0.0072619020", \
                        "0.0065443247, 0.0066559536, 0.0068226169, 0.0071774548, 0.0072227187, 0.0073776786, 0.0073210163", \
                        "0.0063528345, 0.0064483293, 0.0064857303, 0.0067015947, 0.0070334139, 0.0070708146, 0.0070568213", \
                        "0.0062084538, 0.0062115802, 0.0062958033, 0.0064939861, 0.0067453946, 0.0069753603, 0.0070613428", \
                        "0.0062909770, 0.0063372424, 0.0063236004, 0.0063435622, 0.0064930923, 0.0067316442, 0.0069100077", \
                        "0.0067114812, 0.0067106166, 0.0066269847, 0.0065735259, 0.0064983102, 0.0065976335, 0.0066644126", \
                        "0.0079856693, 0.0078996637, 0.0077038144, 0.0074679861, 0.0071855781, 0.0069137813, 0.0067658860");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0003641016, 0.0004061567, 0.0004472086, 0.0009972419, 0.0005356445, 0.0005723099, 0.0005941314", \
                        "0.0002326288, 0.0003036138, 0.0004056657, 0.0003661692, 0.0004936497, 0.0005322973, 0.0005402276", \
                        "0.0000069350, 0.0000622381, 0.0002718985, 0.0004170315, 0.0004438396, 0.0004880911, 0.0005210713", \
                        "-0.0000940562, -0.0000507561, 0.0000601989, 0.0001819390, 0.0003341541, 0.0004397729, 0.0004979970", \
                        "-0.0000992254, -0.0001297066, -0.0000739932, 0.0000277105, 0.0001891566, 0.0003426100, 0.0004472276", \
                        "0.0002615173, 0.0002107378, 0.0001588312, 0.0001077574, 0.0001606140, 0.0002410305, 0.0004143661", \
                        "0.0015801167, 0.0014292017, 0.0012190129, 0.0009181422, 0.0006413881, 0.0004841891, 0.0004428443");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "A1&!A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0088764546, 0.0089941879, 0.0091594404, 0.0089926865, 0.0094092558, 0.0093992905, 0.0094137804", \
                        "0.0086118174, 0.0087131046, 0.0088733264, 0.0092889109, 0.0092707388, 0.0094039077, 0.0094264277", \
                        "0.0084023794, 0.0085646397, 0.0085321092, 0.0088351243, 0.0090785620, 0.0090963359, 0.0089828668", \
                        "0.0085665433, 0.0083020678, 0.0086921008, 0.0085607586, 0.0087914437, 0.0090075461, 0.0092033455", \
                        "0.0083819589, 0.0084180835, 0.0084029584, 0.0083962387, 0.0085548348, 0.0087672454, 0.0089176890", \
                        "0.0088053061, 0.0087610202, 0.0087170287, 0.0086285264, 0.0080967708, 0.0087552626, 0.0088549710", \
                        "0.0100504499, 0.0099593178, 0.0097759742, 0.0095335246, 0.0092512156, 0.0089688745, 0.0087019603");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0019204542, 0.0019637564, 0.0018546471, 0.0023221417, 0.0020755213, 0.0021439331, 0.0022082112", \
                        "0.0018137309, 0.0018641127, 0.0019364602, 0.0019127452, 0.0020172049, 0.0021064483, 0.0021545949", \
                        "0.0016404340, 0.0016484002, 0.0018091396, 0.0018998858, 0.0019911187, 0.0020561592, 0.0021311175", \
                        "0.0015461652, 0.0015761440, 0.0016638313, 0.0017528511, 0.0018898538, 0.0020206593, 0.0021134762", \
                        "0.0014216306, 0.0014319369, 0.0015144678, 0.0016014650, 0.0017594967, 0.0019277882, 0.0020651940", \
                        "0.0017355407, 0.0016345700, 0.0016663229, 0.0016489583, 0.0017280650, 0.0018323316, 0.0020356918", \
                        "0.0028163868, 0.0027060863, 0.0025793635, 0.0023746048, 0.0021734809, 0.0020665994, 0.0020623743");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "A1&A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0067364297, 0.0068502339, 0.0070084536, 0.0068536687, 0.0072741612, 0.0072836742, 0.0071759573", \
                        "0.0064689734, 0.0065679407, 0.0067179260, 0.0070646417, 0.0071145908, 0.0072548766, 0.0072026974", \
                        "0.0063060125, 0.0063890050, 0.0064018657, 0.0065877824, 0.0069063976, 0.0069449605, 0.0069381870", \
                        "0.0061867543, 0.0061848599, 0.0062519743, 0.0064191139, 0.0066312985, 0.0068427884, 0.0069321545", \
                        "0.0062836203, 0.0063273859, 0.0063070089, 0.0063111586, 0.0064263126, 0.0066194413, 0.0067752241", \
                        "0.0067169381, 0.0067145637, 0.0066284789, 0.0065678105, 0.0064757852, 0.0065378933, 0.0065552010", \
                        "0.0080151027, 0.0079263215, 0.0077287485, 0.0074900510, 0.0071997609, 0.0069084216, 0.0067188803");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0002917549, 0.0004165701, 0.0005371121, 0.0005064821, 0.0005349739, 0.0005720227, 0.0005941146", \
                        "0.0002343732, 0.0003018644, 0.0004047528, 0.0003681936, 0.0004915058, 0.0005321164, 0.0005402932", \
                        "0.0000142553, 0.0000656084, 0.0002677044, 0.0004204519, 0.0004429100, 0.0004865267, 0.0005203651", \
                        "-0.0000888034, -0.0000462959, 0.0000574411, 0.0001837850, 0.0003346055, 0.0004405580, 0.0004983961", \
                        "-0.0000905788, -0.0001145069, -0.0000619010, 0.0000393095, 0.0001991160, 0.0003453827, 0.0004489799", \
                        "0.0002970296, 0.0002198660, 0.0001726593, 0.0001246546, 0.0001737932, 0.0002506275, 0.0004202525", \
                        "0.0016515835, 0.0014895480, 0.0012776929, 0.0009698916, 0.0006821425, 0.0005142474, 0.0004640124");
                }
            }
        }
    }
}
