/* sky130_fd_sc_hd__nor2_2__tt_025C_1v80, written by python -m itty_carry.kitchar from build/kitchar/tt/sky130_fd_sc_hd__nor2_2.json */
library ("sky130_fd_sc_hd__nor2_2__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__nor2_2") {
        area : 6.2560000000;
        cell_leakage_power : 0.0134138295;
        leakage_power () {
            when : "!A&!B";
            value : 0.0137769120;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0118937160;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0160923960;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0118922940;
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
            capacitance : 0.0047021500;
            rise_capacitance : 0.0046842889;
            fall_capacitance : 0.0047200111;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0048417944;
            rise_capacitance : 0.0048492556;
            fall_capacitance : 0.0048343333;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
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
                    values("0.0595877000, 0.0658405000, 0.0812019000, 0.1185530000, 0.2114550000, 0.4441710000, 1.0291400000", \
                        "0.0643279000, 0.0704865000, 0.0857922000, 0.1235910000, 0.2166200000, 0.4493680000, 1.0347500000", \
                        "0.0775015000, 0.0835296000, 0.0986089000, 0.1361420000, 0.2296010000, 0.4629820000, 1.0487400000", \
                        "0.1059280000, 0.1121470000, 0.1272170000, 0.1644360000, 0.2576510000, 0.4914020000, 1.0777800000", \
                        "0.1542910000, 0.1627850000, 0.1823290000, 0.2253040000, 0.3193610000, 0.5526990000, 1.1392400000", \
                        "0.2325000000, 0.2458150000, 0.2754770000, 0.3358660000, 0.4533100000, 0.6935020000, 1.2801600000", \
                        "0.3564540000, 0.3781250000, 0.4259120000, 0.5215130000, 0.6944450000, 1.0004200000, 1.6053600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0410286000, 0.0489596000, 0.0689618000, 0.1192950000, 0.2458970000, 0.5644930000, 1.3672900000", \
                        "0.0410855000, 0.0490022000, 0.0689871000, 0.1193310000, 0.2459260000, 0.5645580000, 1.3672610000", \
                        "0.0411760000, 0.0490940000, 0.0690320000, 0.1193020000, 0.2460210000, 0.5645330000, 1.3672560000", \
                        "0.0447000000, 0.0520150000, 0.0706740000, 0.1196720000, 0.2461260000, 0.5645690000, 1.3673000000", \
                        "0.0621090000, 0.0698490000, 0.0878740000, 0.1310760000, 0.2488300000, 0.5645880000, 1.3672690000", \
                        "0.0992990000, 0.1086770000, 0.1296560000, 0.1766730000, 0.2830090000, 0.5729870000, 1.3672400000", \
                        "0.1762000000, 0.1881000000, 0.2152000000, 0.2739700000, 0.3949700000, 0.6597100000, 1.3859700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0160046000, 0.0175653000, 0.0212635000, 0.0298352000, 0.0503139000, 0.1003450000, 0.2250240000", \
                        "0.0211641000, 0.0226167000, 0.0261833000, 0.0347158000, 0.0549027000, 0.1048060000, 0.2294380000", \
                        "0.0310308000, 0.0329850000, 0.0373239000, 0.0463203000, 0.0664058000, 0.1161830000, 0.2408380000", \
                        "0.0436415000, 0.0466140000, 0.0533350000, 0.0671754000, 0.0924864000, 0.1430340000, 0.2675850000", \
                        "0.0563715000, 0.0609589000, 0.0717494000, 0.0931891000, 0.1337820000, 0.2026430000, 0.3290650000", \
                        "0.0605633000, 0.0682828000, 0.0846179000, 0.1190980000, 0.1830270000, 0.2914460000, 0.4666260000", \
                        "0.0309738000, 0.0422931000, 0.0685409000, 0.1228590000, 0.2243470000, 0.3967290000, 0.6724530000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0114692000, 0.0132478000, 0.0175959000, 0.0281231000, 0.0543314000, 0.1187770000, 0.2818420000", \
                        "0.0117159000, 0.0133167000, 0.0174809000, 0.0280202000, 0.0543268000, 0.1187145000, 0.2818910000", \
                        "0.0171988000, 0.0186489000, 0.0218142000, 0.0306031000, 0.0544850000, 0.1189340000, 0.2818070000", \
                        "0.0279590000, 0.0300660000, 0.0351360000, 0.0450570000, 0.0650680000, 0.1210890000, 0.2818240000", \
                        "0.0478080000, 0.0509070000, 0.0584370000, 0.0724670000, 0.0996190000, 0.1468970000, 0.2862330000", \
                        "0.0810080000, 0.0859690000, 0.0982040000, 0.1206260000, 0.1616300000, 0.2299120000, 0.3485430000", \
                        "0.1392300000, 0.1482500000, 0.1680000000, 0.2057500000, 0.2706500000, 0.3754800000, 0.5445300000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0414963000, 0.0479674000, 0.0637433000, 0.1015880000, 0.1948240000, 0.4277590000, 1.0128300000", \
                        "0.0448908000, 0.0511865000, 0.0668045000, 0.1050860000, 0.1984970000, 0.4312730000, 1.0168700000", \
                        "0.0565843000, 0.0625744000, 0.0777398000, 0.1156160000, 0.2095560000, 0.4433160000, 1.0294100000", \
                        "0.0840103000, 0.0912533000, 0.1069140000, 0.1438780000, 0.2371520000, 0.4712850000, 1.0581400000", \
                        "0.1280920000, 0.1392140000, 0.1633050000, 0.2109240000, 0.3047420000, 0.5377660000, 1.1245100000", \
                        "0.2006480000, 0.2173300000, 0.2541600000, 0.3268200000, 0.4571980000, 0.6954510000, 1.2802400000", \
                        "0.3315750000, 0.3552470000, 0.4080330000, 0.5159860000, 0.7139980000, 1.0479400000, 1.6455300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0406642000, 0.0487191000, 0.0688722000, 0.1192713000, 0.2459760000, 0.5645100000, 1.3673040000", \
                        "0.0404534000, 0.0485839000, 0.0688234000, 0.1193158000, 0.2459860000, 0.5645330000, 1.3672780000", \
                        "0.0403930000, 0.0480630000, 0.0685420000, 0.1192990000, 0.2458900000, 0.5645390000, 1.3672580000", \
                        "0.0523140000, 0.0581640000, 0.0741780000, 0.1200730000, 0.2461540000, 0.5645710000, 1.3673000000", \
                        "0.0776850000, 0.0856610000, 0.1046530000, 0.1425530000, 0.2506040000, 0.5645210000, 1.3672930000", \
                        "0.1188170000, 0.1306960000, 0.1577210000, 0.2099270000, 0.3085460000, 0.5768450000, 1.3672500000", \
                        "0.1832600000, 0.2017400000, 0.2416800000, 0.3216500000, 0.4626500000, 0.7109800000, 1.3917200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0134186000, 0.0147793000, 0.0180552000, 0.0259260000, 0.0455844000, 0.0949134000, 0.2190270000", \
                        "0.0180288000, 0.0195449000, 0.0228881000, 0.0309181000, 0.0503881000, 0.0997496000, 0.2238710000", \
                        "0.0243337000, 0.0267974000, 0.0320583000, 0.0421614000, 0.0619922000, 0.1111710000, 0.2353560000", \
                        "0.0308557000, 0.0347355000, 0.0431683000, 0.0592918000, 0.0872726000, 0.1380200000, 0.2621730000", \
                        "0.0334028000, 0.0397352000, 0.0534383000, 0.0790859000, 0.1238150000, 0.1962380000, 0.3235810000", \
                        "0.0212574000, 0.0313663000, 0.0531219000, 0.0945661000, 0.1659120000, 0.2806390000, 0.4600240000", \
                        "-0.0359268000, -0.0197877000, 0.0148323000, 0.0809324000, 0.1951340000, 0.3780120000, 0.6611560000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0073007000, 0.0089164000, 0.0130349000, 0.0233696000, 0.0493657000, 0.1143005000, 0.2773230000", \
                        "0.0086600000, 0.0099519000, 0.0134488000, 0.0235014000, 0.0494246000, 0.1145267000, 0.2772060000", \
                        "0.0142436000, 0.0159697000, 0.0194618000, 0.0270253000, 0.0506940000, 0.1141580000, 0.2773390000", \
                        "0.0246410000, 0.0271670000, 0.0324800000, 0.0425930000, 0.0616350000, 0.1170520000, 0.2771770000", \
                        "0.0435310000, 0.0476030000, 0.0555830000, 0.0712270000, 0.0976560000, 0.1447580000, 0.2821250000", \
                        "0.0781780000, 0.0834750000, 0.0957000000, 0.1191500000, 0.1596330000, 0.2281210000, 0.3461770000", \
                        "0.1407800000, 0.1498300000, 0.1696300000, 0.2068600000, 0.2704900000, 0.3743800000, 0.5426000000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0202628523, 0.0203691192, 0.0203454191, 0.0219765879, 0.0204891692, 0.0193767176, 0.0155640603", \
                        "0.0199040456, 0.0199904654, 0.0201248949, 0.0203927274, 0.0203330580, 0.0192957365, 0.0155684703", \
                        "0.0197361205, 0.0196975926, 0.0196409050, 0.0200411761, 0.0199501299, 0.0189203295, 0.0152728747", \
                        "0.0194898983, 0.0193904602, 0.0197469104, 0.0195933502, 0.0195931614, 0.0187885192, 0.0153233088", \
                        "0.0194101559, 0.0195874464, 0.0194492199, 0.0195608362, 0.0195398930, 0.0187812460, 0.0155130686", \
                        "0.0194228385, 0.0195325121, 0.0195105988, 0.0195811859, 0.0195151100, 0.0191231284, 0.0162610883", \
                        "0.0203720780, 0.0204219860, 0.0202445746, 0.0201025193, 0.0199718476, 0.0196784926, 0.0176561463");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0014833757, 0.0015489166, 0.0016951900, 0.0027540147, 0.0018510286, 0.0020228171, 0.0021523769", \
                        "0.0011346504, 0.0012459330, 0.0016290875, 0.0012797262, 0.0015235903, 0.0017224318, 0.0018650091", \
                        "0.0007136529, 0.0008603612, 0.0010891551, 0.0009021027, 0.0012232536, 0.0014520271, 0.0016934771", \
                        "0.0004361885, 0.0005005805, 0.0004543457, 0.0008579429, 0.0010796724, 0.0013528634, 0.0016099370", \
                        "0.0002442851, 0.0001265109, 0.0003902841, 0.0004471082, 0.0008173423, 0.0011989491, 0.0015085790", \
                        "0.0007375735, 0.0006902822, 0.0007187795, 0.0006743000, 0.0008458658, 0.0010232223, 0.0013378926", \
                        "0.0031422685, 0.0029982824, 0.0028564393, 0.0025176661, 0.0020814170, 0.0017895670, 0.0017433733");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0154728972, 0.0156308911, 0.0157508685, 0.0152966165, 0.0160315822, 0.0149386021, 0.0111301151", \
                        "0.0150176214, 0.0151446341, 0.0151876442, 0.0152393136, 0.0157754201, 0.0148089834, 0.0111383957", \
                        "0.0148095347, 0.0147912527, 0.0147851188, 0.0153288145, 0.0152866739, 0.0143728857, 0.0108413841", \
                        "0.0145963754, 0.0146634667, 0.0148046472, 0.0147955339, 0.0149159017, 0.0142217988, 0.0109210744", \
                        "0.0148950542, 0.0149423752, 0.0149165717, 0.0148720967, 0.0148386098, 0.0141294588, 0.0110019127", \
                        "0.0158954516, 0.0158470782, 0.0157897329, 0.0155878460, 0.0152662349, 0.0146427638, 0.0116845279", \
                        "0.0187393510, 0.0185763767, 0.0182882973, 0.0177790894, 0.0171348764, 0.0161852146, 0.0134778650");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("-0.0022147284, -0.0020563188, -0.0017425138, -0.0007994237, -0.0015104909, -0.0014879016, -0.0014557314", \
                        "-0.0025286351, -0.0023965365, -0.0020074475, -0.0018155249, -0.0014939137, -0.0013471434, -0.0012923382", \
                        "-0.0030808785, -0.0028567555, -0.0023501867, -0.0022107467, -0.0016627597, -0.0014234931, -0.0012879492", \
                        "-0.0034582616, -0.0032294936, -0.0031905231, -0.0025974983, -0.0019933689, -0.0015224819, -0.0012827532", \
                        "-0.0034121466, -0.0034779063, -0.0033723638, -0.0030611403, -0.0024972699, -0.0018925533, -0.0014448555", \
                        "-0.0025834921, -0.0026994589, -0.0027994904, -0.0028887710, -0.0027052301, -0.0023089699, -0.0018072891", \
                        "0.0003899271, 0.0001655233, -0.0002200025, -0.0008398564, -0.0015117553, -0.0018411697, -0.0016849210");
                }
            }
        }
    }
}
