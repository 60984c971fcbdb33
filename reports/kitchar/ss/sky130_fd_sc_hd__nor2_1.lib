/* sky130_fd_sc_hd__nor2_1__ss_100C_1v60, written by python -m itty_carry.kitchar from build/kitchar/ss/sky130_fd_sc_hd__nor2_1.json */
library ("sky130_fd_sc_hd__nor2_1__ss_100C_1v60") {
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
    cell ("sky130_fd_sc_hd__nor2_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0096260680;
        leakage_power () {
            when : "!A&!B";
            value : 0.0155476320;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0063484160;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0105486880;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0060595360;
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0023992875;
            rise_capacitance : 0.0023912250;
            fall_capacitance : 0.0024073500;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024481844;
            rise_capacitance : 0.0024480375;
            fall_capacitance : 0.0024483313;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
            max_capacitance : 0.0741677000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0957794000, 0.1107770000, 0.1445850000, 0.2210080000, 0.3951640000, 0.7961540000, 1.7180300000", \
                        "0.1002080000, 0.1153300000, 0.1494940000, 0.2265700000, 0.4015510000, 0.8017260000, 1.7238000000", \
                        "0.1132910000, 0.1282900000, 0.1624300000, 0.2398610000, 0.4156820000, 0.8171600000, 1.7395900000", \
                        "0.1435850000, 0.1583790000, 0.1921700000, 0.2693490000, 0.4455350000, 0.8481380000, 1.7712100000", \
                        "0.2050400000, 0.2220370000, 0.2573500000, 0.3341100000, 0.5098650000, 0.9126820000, 1.8365000000", \
                        "0.3104690000, 0.3344750000, 0.3828320000, 0.4764770000, 0.6572750000, 1.0599600000, 1.9841000000", \
                        "0.4798740000, 0.5199070000, 0.5971000000, 0.7343290000, 0.9720600000, 1.4000300000, 2.3250200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0760326000, 0.0953872000, 0.1398500000, 0.2419650000, 0.4766670000, 1.0164110000, 2.2579900000", \
                        "0.0760390000, 0.0953960000, 0.1398470000, 0.2419690000, 0.4766400000, 1.0164260000, 2.2579900000", \
                        "0.0760580000, 0.0953990000, 0.1398540000, 0.2419700000, 0.4766590000, 1.0164330000, 2.2579900000", \
                        "0.0763780000, 0.0955770000, 0.1399600000, 0.2420470000, 0.4767130000, 1.0163850000, 2.2579600000", \
                        "0.0909600000, 0.1075170000, 0.1470630000, 0.2436680000, 0.4767100000, 1.0164070000, 2.2579700000", \
                        "0.1328390000, 0.1514340000, 0.1915200000, 0.2762580000, 0.4876490000, 1.0163700000, 2.2579800000", \
                        "0.2270400000, 0.2494700000, 0.2957300000, 0.3898000000, 0.5842300000, 1.0525400000, 2.2579600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0268063000, 0.0304331000, 0.0384114000, 0.0559160000, 0.0949360000, 0.1847570000, 0.3899410000", \
                        "0.0321497000, 0.0357688000, 0.0437626000, 0.0613615000, 0.1004850000, 0.1894060000, 0.3946010000", \
                        "0.0451218000, 0.0485902000, 0.0564686000, 0.0740834000, 0.1134340000, 0.2025210000, 0.4077000000", \
                        "0.0687086000, 0.0739472000, 0.0844946000, 0.1039250000, 0.1432300000, 0.2326880000, 0.4379010000", \
                        "0.1022190000, 0.1108580000, 0.1276090000, 0.1585610000, 0.2106840000, 0.3018140000, 0.5068820000", \
                        "0.1458350000, 0.1596650000, 0.1874900000, 0.2380670000, 0.3218790000, 0.4533440000, 0.6662490000", \
                        "0.1895830000, 0.2127740000, 0.2584380000, 0.3415540000, 0.4791480000, 0.6916810000, 1.0091300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0208879000, 0.0251606000, 0.0349354000, 0.0573027000, 0.1089603000, 0.2279670000, 0.5008130000", \
                        "0.0206597000, 0.0250126000, 0.0348431000, 0.0573482000, 0.1088456000, 0.2277220000, 0.5008880000", \
                        "0.0223237000, 0.0261339000, 0.0352180000, 0.0572230000, 0.1089190000, 0.2279780000, 0.5008230000", \
                        "0.0346270000, 0.0384730000, 0.0460210000, 0.0635530000, 0.1103370000, 0.2277530000, 0.5008840000", \
                        "0.0585180000, 0.0643220000, 0.0756810000, 0.0963720000, 0.1337140000, 0.2332920000, 0.5007780000", \
                        "0.1009630000, 0.1101350000, 0.1279150000, 0.1592850000, 0.2110130000, 0.2967150000, 0.5177170000", \
                        "0.1792200000, 0.1950200000, 0.2241000000, 0.2734700000, 0.3526300000, 0.4766500000, 0.6748800000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0776822000, 0.0929702000, 0.1271540000, 0.2039650000, 0.3784420000, 0.7795400000, 1.7014500000", \
                        "0.0801133000, 0.0955560000, 0.1301940000, 0.2077770000, 0.3831220000, 0.7832980000, 1.7054900000", \
                        "0.0905160000, 0.1057560000, 0.1403200000, 0.2183440000, 0.3947070000, 0.7963580000, 1.7189900000", \
                        "0.1199230000, 0.1347540000, 0.1687430000, 0.2463350000, 0.4230560000, 0.8261100000, 1.7495700000", \
                        "0.1835580000, 0.2026930000, 0.2396760000, 0.3161330000, 0.4920460000, 0.8953360000, 1.8196900000", \
                        "0.2855270000, 0.3159640000, 0.3744450000, 0.4771440000, 0.6567750000, 1.0585500000, 1.9826500000", \
                        "0.4488430000, 0.4969270000, 0.5896140000, 0.7524310000, 1.0163600000, 1.4416500000, 2.3628800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0760103000, 0.0953782000, 0.1398491000, 0.2419610000, 0.4766600000, 1.0163780000, 2.2579870000", \
                        "0.0759931000, 0.0953760000, 0.1398470000, 0.2419650000, 0.4766480000, 1.0164260000, 2.2579920000", \
                        "0.0759180000, 0.0953600000, 0.1398590000, 0.2419930000, 0.4766440000, 1.0164350000, 2.2579940000", \
                        "0.0781690000, 0.0960210000, 0.1397730000, 0.2419930000, 0.4767190000, 1.0164030000, 2.2579690000", \
                        "0.1076870000, 0.1208510000, 0.1544840000, 0.2450900000, 0.4767050000, 1.0163700000, 2.2579600000", \
                        "0.1655900000, 0.1860000000, 0.2253210000, 0.2989160000, 0.4922160000, 1.0163700000, 2.2579600000", \
                        "0.2670600000, 0.2981700000, 0.3570000000, 0.4600700000, 0.6376200000, 1.0641800000, 2.2579600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0222752000, 0.0256165000, 0.0331077000, 0.0499690000, 0.0884384000, 0.1776530000, 0.3824250000", \
                        "0.0275834000, 0.0310084000, 0.0386355000, 0.0556845000, 0.0942697000, 0.1828370000, 0.3875870000", \
                        "0.0394822000, 0.0434606000, 0.0512658000, 0.0685096000, 0.1073810000, 0.1960360000, 0.4008710000", \
                        "0.0574537000, 0.0640295000, 0.0763871000, 0.0978618000, 0.1371240000, 0.2262690000, 0.4311250000", \
                        "0.0812135000, 0.0920542000, 0.1124150000, 0.1475460000, 0.2032220000, 0.2952790000, 0.5000930000", \
                        "0.1080510000, 0.1260750000, 0.1597760000, 0.2175470000, 0.3080720000, 0.4446060000, 0.6592850000", \
                        "0.1224860000, 0.1527250000, 0.2092100000, 0.3050920000, 0.4545690000, 0.6761320000, 0.9995940000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0152092000, 0.0194314000, 0.0291745000, 0.0516508000, 0.1033061000, 0.2219590000, 0.4950760000", \
                        "0.0152089000, 0.0194661000, 0.0292273000, 0.0516295000, 0.1033213000, 0.2222280000, 0.4950470000", \
                        "0.0188902000, 0.0221948000, 0.0304380000, 0.0517310000, 0.1034230000, 0.2220920000, 0.4950580000", \
                        "0.0320100000, 0.0358820000, 0.0438890000, 0.0597380000, 0.1052590000, 0.2222220000, 0.4950550000", \
                        "0.0567420000, 0.0624250000, 0.0734740000, 0.0945430000, 0.1306350000, 0.2285360000, 0.4950240000", \
                        "0.1009030000, 0.1101090000, 0.1273860000, 0.1583000000, 0.2093050000, 0.2941120000, 0.5129560000", \
                        "0.1829500000, 0.1984400000, 0.2269600000, 0.2752000000, 0.3523800000, 0.4752600000, 0.6725700000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0082346398, 0.0082649477, 0.0082860204, 0.0082920984, 0.0080383406, 0.0073811379, 0.0057253630", \
                        "0.0080964767, 0.0081341180, 0.0081767539, 0.0081798998, 0.0080010922, 0.0073183385, 0.0057630135", \
                        "0.0079446451, 0.0079737220, 0.0080114655, 0.0080569730, 0.0078943225, 0.0072946819, 0.0056550006", \
                        "0.0079192457, 0.0078392080, 0.0079779664, 0.0079407097, 0.0078220518, 0.0072614006, 0.0056696097", \
                        "0.0078011473, 0.0078189687, 0.0078454566, 0.0078613091, 0.0077603209, 0.0072570730, 0.0057386981", \
                        "0.0077811117, 0.0077633166, 0.0078154275, 0.0078051824, 0.0077474123, 0.0074012759, 0.0059981242", \
                        "0.0078136345, 0.0077903403, 0.0078185427, 0.0078344742, 0.0078224623, 0.0076208713, 0.0064154510");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0008748465, 0.0008351412, 0.0008258067, 0.0009698222, 0.0010122298, 0.0010715322, 0.0011129450", \
                        "0.0006909950, 0.0010300373, 0.0007812828, 0.0008890578, 0.0009458059, 0.0009650514, 0.0010162773", \
                        "0.0007178555, 0.0007854289, 0.0008018318, 0.0008128748, 0.0008726177, 0.0009131115, 0.0009712868", \
                        "0.0004799802, 0.0005998069, 0.0005833577, 0.0007089637, 0.0007978803, 0.0008765909, 0.0009418591", \
                        "0.0003840674, 0.0004013110, 0.0004745923, 0.0005914749, 0.0007089110, 0.0008189183, 0.0009090752", \
                        "0.0003702473, 0.0004042149, 0.0004188558, 0.0005090410, 0.0006342109, 0.0007184703, 0.0008212110", \
                        "0.0007305767, 0.0007306894, 0.0006891269, 0.0006674347, 0.0006869538, 0.0007362216, 0.0008565565");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0065695087, 0.0066186702, 0.0066644423, 0.0066550800, 0.0064328213, 0.0057863711, 0.0041242205", \
                        "0.0063856668, 0.0064442607, 0.0065436231, 0.0065607487, 0.0063772271, 0.0057851762, 0.0041321921", \
                        "0.0061918679, 0.0062329022, 0.0062925575, 0.0064081724, 0.0063022689, 0.0056822720, 0.0040641029", \
                        "0.0061431537, 0.0060951118, 0.0062281537, 0.0062423766, 0.0061752646, 0.0056618942, 0.0041053361", \
                        "0.0060604611, 0.0060863167, 0.0061098086, 0.0061377054, 0.0060713317, 0.0056182796, 0.0041450972", \
                        "0.0062018243, 0.0061787990, 0.0061805881, 0.0061457905, 0.0060673852, 0.0057077296, 0.0043249753", \
                        "0.0066187518, 0.0065762857, 0.0065261388, 0.0064521124, 0.0063285901, 0.0060044874, 0.0047200633");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0001520237, -0.0002332328, 0.0000421102, 0.0000377041, 0.0000846655, 0.0000893458, 0.0000828780", \
                        "-0.0001543993, -0.0000968079, -0.0000444840, 0.0000474033, 0.0000788070, 0.0001212480, 0.0001431430", \
                        "-0.0003229926, -0.0002315597, -0.0000748865, -0.0000059189, 0.0000842778, 0.0001235623, 0.0001506860", \
                        "-0.0006078132, -0.0004467499, -0.0003784248, -0.0001616290, 0.0000102339, 0.0001070137, 0.0001624121", \
                        "-0.0007083563, -0.0006739048, -0.0005720180, -0.0003763762, -0.0001662978, 0.0000163057, 0.0001238803", \
                        "-0.0006970902, -0.0006698153, -0.0006605377, -0.0005451660, -0.0003560713, -0.0002004886, -0.0000126205", \
                        "-0.0002646588, -0.0002867390, -0.0003542386, -0.0004080882, -0.0003876134, -0.0002758186, -0.0000841085");
                }
            }
        }
    }
}
