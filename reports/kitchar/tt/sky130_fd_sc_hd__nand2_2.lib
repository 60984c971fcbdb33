/* sky130_fd_sc_hd__nand2_2__tt_025C_1v80, written by python -m itty_carry.kitchar from build/kitchar/tt/sky130_fd_sc_hd__nand2_2.json */
library ("sky130_fd_sc_hd__nand2_2__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__nand2_2") {
        area : 6.2560000000;
        cell_leakage_power : 0.0135639495;
        leakage_power () {
            when : "!A&!B";
            value : 0.0066672360;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0068884920;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0169132500;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0237868200;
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
            capacitance : 0.0048173528;
            rise_capacitance : 0.0048074389;
            fall_capacitance : 0.0048272667;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0046537667;
            rise_capacitance : 0.0046873389;
            fall_capacitance : 0.0046201944;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A|!B)";
            max_capacitance : 0.1281840000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0243714000, 0.0276429000, 0.0354925000, 0.0540013000, 0.0992577000, 0.2127160000, 0.4972910000", \
                        "0.0295402000, 0.0327120000, 0.0405165000, 0.0593521000, 0.1046170000, 0.2180250000, 0.5024170000", \
                        "0.0429771000, 0.0461341000, 0.0536355000, 0.0722840000, 0.1181480000, 0.2317090000, 0.5168150000", \
                        "0.0661913000, 0.0713891000, 0.0825085000, 0.1039930000, 0.1496530000, 0.2637220000, 0.5492470000", \
                        "0.1042160000, 0.1125310000, 0.1303330000, 0.1643920000, 0.2234810000, 0.3377080000, 0.6233680000", \
                        "0.1676990000, 0.1808090000, 0.2090680000, 0.2638540000, 0.3579620000, 0.5090740000, 0.7953020000", \
                        "0.2822100000, 0.3015440000, 0.3440360000, 0.4285990000, 0.5786510000, 0.8202550000, 1.1934800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0187095000, 0.0226998000, 0.0327769000, 0.0581652000, 0.1221932000, 0.2830880000, 0.6884320000", \
                        "0.0187098000, 0.0227188000, 0.0328001000, 0.0581685000, 0.1221289000, 0.2830950000, 0.6883530000", \
                        "0.0223952000, 0.0254223000, 0.0340120000, 0.0582620000, 0.1221970000, 0.2829650000, 0.6884430000", \
                        "0.0367390000, 0.0401740000, 0.0472250000, 0.0656840000, 0.1233230000, 0.2830860000, 0.6884430000", \
                        "0.0609180000, 0.0663100000, 0.0779000000, 0.0994590000, 0.1437760000, 0.2850850000, 0.6883930000", \
                        "0.1011370000, 0.1093780000, 0.1272520000, 0.1615180000, 0.2196280000, 0.3327150000, 0.6919000000", \
                        "0.1660500000, 0.1794000000, 0.2081600000, 0.2644700000, 0.3591900000, 0.5092200000, 0.7965000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0192912000, 0.0215231000, 0.0269595000, 0.0401046000, 0.0728463000, 0.1550060000, 0.3619000000", \
                        "0.0231948000, 0.0254481000, 0.0309850000, 0.0443654000, 0.0770220000, 0.1592750000, 0.3662070000", \
                        "0.0310317000, 0.0340836000, 0.0407984000, 0.0545091000, 0.0875231000, 0.1696550000, 0.3766840000", \
                        "0.0398813000, 0.0446548000, 0.0550006000, 0.0751848000, 0.1118720000, 0.1943570000, 0.4014790000", \
                        "0.0464677000, 0.0538413000, 0.0696992000, 0.1013340000, 0.1570520000, 0.2514400000, 0.4583180000", \
                        "0.0403394000, 0.0516395000, 0.0765549000, 0.1256630000, 0.2123200000, 0.3559660000, 0.5905150000", \
                        "-0.0036606800, 0.0136686000, 0.0513998000, 0.1262390000, 0.2604780000, 0.4832130000, 0.8389790000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0136033000, 0.0163542000, 0.0232785000, 0.0406821000, 0.0845819000, 0.1939882000, 0.4704850000", \
                        "0.0138449000, 0.0164019000, 0.0232795000, 0.0407539000, 0.0846302000, 0.1942400000, 0.4706030000", \
                        "0.0195616000, 0.0219017000, 0.0270773000, 0.0419503000, 0.0847640000, 0.1940710000, 0.4704970000", \
                        "0.0305210000, 0.0336330000, 0.0412040000, 0.0557260000, 0.0904920000, 0.1943840000, 0.4705810000", \
                        "0.0512650000, 0.0562600000, 0.0668280000, 0.0869150000, 0.1253500000, 0.2092900000, 0.4706210000", \
                        "0.0863550000, 0.0938630000, 0.1093620000, 0.1395330000, 0.1943050000, 0.2896720000, 0.5038210000", \
                        "0.1488900000, 0.1603700000, 0.1846500000, 0.2317400000, 0.3148700000, 0.4527000000, 0.6890300000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0355529000, 0.0386105000, 0.0460900000, 0.0641806000, 0.1092820000, 0.2229220000, 0.5075270000", \
                        "0.0407692000, 0.0438619000, 0.0514623000, 0.0699072000, 0.1148050000, 0.2280460000, 0.5122830000", \
                        "0.0540656000, 0.0571349000, 0.0647382000, 0.0832848000, 0.1287540000, 0.2420410000, 0.5270120000", \
                        "0.0837395000, 0.0877350000, 0.0964242000, 0.1152430000, 0.1607740000, 0.2745340000, 0.5597360000", \
                        "0.1337550000, 0.1394910000, 0.1533920000, 0.1819330000, 0.2357250000, 0.3491650000, 0.6343740000", \
                        "0.2154550000, 0.2256060000, 0.2474890000, 0.2931050000, 0.3780190000, 0.5219340000, 0.8069610000", \
                        "0.3566890000, 0.3714220000, 0.4049270000, 0.4766350000, 0.6120230000, 0.8412700000, 1.2062600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0277866000, 0.0318143000, 0.0419417000, 0.0674638000, 0.1316858000, 0.2927500000, 0.6984200000", \
                        "0.0277994000, 0.0318386000, 0.0419463000, 0.0674019000, 0.1315447000, 0.2926240000, 0.6984740000", \
                        "0.0286130000, 0.0323320000, 0.0420620000, 0.0675910000, 0.1315460000, 0.2928550000, 0.6984410000", \
                        "0.0401770000, 0.0431950000, 0.0509550000, 0.0717010000, 0.1318780000, 0.2927650000, 0.6984400000", \
                        "0.0661080000, 0.0711820000, 0.0811460000, 0.1026620000, 0.1490490000, 0.2942850000, 0.6984930000", \
                        "0.1093910000, 0.1171120000, 0.1329160000, 0.1652490000, 0.2225720000, 0.3384890000, 0.7012900000", \
                        "0.1777300000, 0.1900900000, 0.2174100000, 0.2710400000, 0.3634600000, 0.5122700000, 0.8025300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0247466000, 0.0269229000, 0.0322570000, 0.0453143000, 0.0780274000, 0.1600450000, 0.3669950000", \
                        "0.0289915000, 0.0312098000, 0.0366658000, 0.0499747000, 0.0823956000, 0.1641770000, 0.3709490000", \
                        "0.0370411000, 0.0396077000, 0.0455727000, 0.0591512000, 0.0922763000, 0.1749660000, 0.3818040000", \
                        "0.0484099000, 0.0520180000, 0.0601174000, 0.0772424000, 0.1127240000, 0.1955070000, 0.4027290000", \
                        "0.0597210000, 0.0655010000, 0.0784084000, 0.1040620000, 0.1517950000, 0.2429310000, 0.4509570000", \
                        "0.0599781000, 0.0699857000, 0.0908648000, 0.1324240000, 0.2067440000, 0.3320750000, 0.5607290000", \
                        "0.0207142000, 0.0365112000, 0.0713611000, 0.1398580000, 0.2600360000, 0.4558730000, 0.7700760000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0136470000, 0.0163792000, 0.0232629000, 0.0406885000, 0.0842303000, 0.1942750000, 0.4705500000", \
                        "0.0137254000, 0.0164407000, 0.0233417000, 0.0407551000, 0.0845142000, 0.1940390000, 0.4705150000", \
                        "0.0163684000, 0.0186603000, 0.0249254000, 0.0413830000, 0.0844760000, 0.1943330000, 0.4705430000", \
                        "0.0246810000, 0.0272700000, 0.0339630000, 0.0489490000, 0.0879480000, 0.1944040000, 0.4705980000", \
                        "0.0434140000, 0.0467590000, 0.0549130000, 0.0716750000, 0.1090940000, 0.2030950000, 0.4705250000", \
                        "0.0761770000, 0.0819110000, 0.0926310000, 0.1161280000, 0.1620740000, 0.2548790000, 0.4908270000", \
                        "0.1422600000, 0.1494100000, 0.1651900000, 0.1986300000, 0.2626400000, 0.3791500000, 0.6119700000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0133261448, 0.0135583062, 0.0136475786, 0.0134933580, 0.0158982294, 0.0138167671, 0.0104884362", \
                        "0.0128166641, 0.0130468158, 0.0135837100, 0.0142574225, 0.0147600983, 0.0138575364, 0.0106676249", \
                        "0.0122903429, 0.0123829017, 0.0129222232, 0.0130518245, 0.0138257227, 0.0130707796, 0.0100465276", \
                        "0.0124397321, 0.0124788073, 0.0123931137, 0.0127528655, 0.0127477635, 0.0130404105, 0.0103768861", \
                        "0.0127261650, 0.0126585099, 0.0125417580, 0.0126137089, 0.0127121831, 0.0128026722, 0.0106118698", \
                        "0.0137988038, 0.0137153218, 0.0135424592, 0.0133386542, 0.0131348729, 0.0128605528, 0.0111314849", \
                        "0.0169762180, 0.0167707099, 0.0163724922, 0.0157593539, 0.0149946566, 0.0142392925, 0.0128127042");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0002413344, 0.0002072871, 0.0007001958, 0.0014565564, -0.0005148604, 0.0009893971, 0.0010035673", \
                        "-0.0003329296, -0.0002339993, -0.0001567926, -0.0000220442, 0.0004681805, 0.0007757083, 0.0008434545", \
                        "-0.0006914712, -0.0005486614, -0.0005814394, 0.0000815286, 0.0002139155, 0.0006656196, 0.0007659268", \
                        "-0.0012036870, -0.0011417865, -0.0007531503, -0.0005771423, 0.0002746095, 0.0004058592, 0.0006569417", \
                        "-0.0009504350, -0.0010537873, -0.0008869683, -0.0007889434, -0.0004818258, 0.0000124402, 0.0004442934", \
                        "-0.0001200501, -0.0002138840, -0.0003104790, -0.0004532624, -0.0004896248, -0.0002150704, 0.0002371204", \
                        "0.0030735236, 0.0028255216, 0.0024020194, 0.0017326065, 0.0009714523, 0.0004002954, 0.0002913864");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0197313795, 0.0197836417, 0.0195701261, 0.0190588716, 0.0212155075, 0.0191372650, 0.0157060224", \
                        "0.0192970460, 0.0194125990, 0.0197178179, 0.0200388911, 0.0201694770, 0.0190993845, 0.0157295866", \
                        "0.0187634257, 0.0187925889, 0.0192345886, 0.0190911039, 0.0195093260, 0.0184337993, 0.0152556742", \
                        "0.0187363075, 0.0187149229, 0.0185846904, 0.0190025698, 0.0187581175, 0.0186813288, 0.0157377333", \
                        "0.0188795640, 0.0188679865, 0.0188360647, 0.0188892570, 0.0189487195, 0.0187936699, 0.0162436077", \
                        "0.0196842517, 0.0196853675, 0.0196419868, 0.0195573240, 0.0194180702, 0.0191307837, 0.0171386047", \
                        "0.0224752679, 0.0223988630, 0.0221762558, 0.0217850626, 0.0212325688, 0.0206204055, 0.0191543418");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0003737713, 0.0002727492, 0.0007504791, 0.0014593639, -0.0002679859, 0.0009052359, 0.0009236681", \
                        "-0.0001257740, -0.0001644334, 0.0002633778, 0.0001606422, 0.0004980013, 0.0007113728, 0.0007669360", \
                        "-0.0004236847, -0.0003266066, -0.0003533124, 0.0002418642, 0.0002585184, 0.0005994141, 0.0006923695", \
                        "-0.0009406534, -0.0009579948, -0.0005949081, -0.0004138149, 0.0003072218, 0.0003800033, 0.0006114152", \
                        "-0.0011527351, -0.0009742813, -0.0009103518, -0.0007348432, -0.0003816319, 0.0000623389, 0.0004369963", \
                        "-0.0007087472, -0.0007203829, -0.0007964154, -0.0007355183, -0.0006017720, -0.0002348531, 0.0002229695", \
                        "0.0010875791, 0.0009536757, 0.0006945807, 0.0003569558, 0.0000390330, -0.0000919794, 0.0000723742");
                }
            }
        }
    }
}
