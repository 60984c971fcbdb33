/* sky130_fd_sc_hd__nand2_2__ss_100C_1v60, written by python -m itty_carry.kitchar from build/kitchar/ss/sky130_fd_sc_hd__nand2_2.json */
library ("sky130_fd_sc_hd__nand2_2__ss_100C_1v60") {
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
    cell ("sky130_fd_sc_hd__nand2_2") {
        area : 6.2560000000;
        cell_leakage_power : 0.0172999120;
        leakage_power () {
            when : "!A&!B";
            value : 0.0103578240;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0155477440;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0267644800;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0165296000;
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
            capacitance : 0.0047227312;
            rise_capacitance : 0.0047243250;
            fall_capacitance : 0.0047211375;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0045561687;
            rise_capacitance : 0.0046022625;
            fall_capacitance : 0.0045100750;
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
                    values("0.0341291000, 0.0385447000, 0.0491052000, 0.0742998000, 0.1364360000, 0.2932800000, 0.6868590000", \
                        "0.0394202000, 0.0438539000, 0.0546040000, 0.0803532000, 0.1426610000, 0.2992490000, 0.6921730000", \
                        "0.0533783000, 0.0576568000, 0.0682676000, 0.0942300000, 0.1573720000, 0.3141590000, 0.7083670000", \
                        "0.0841301000, 0.0898371000, 0.1020250000, 0.1276130000, 0.1910880000, 0.3487580000, 0.7434470000", \
                        "0.1347120000, 0.1442770000, 0.1646930000, 0.2028300000, 0.2702500000, 0.4280500000, 0.8233200000", \
                        "0.2163370000, 0.2326490000, 0.2673040000, 0.3318850000, 0.4396860000, 0.6124170000, 1.0076300000", \
                        "0.3493830000, 0.3762230000, 0.4336780000, 0.5425230000, 0.7245480000, 1.0033100000, 1.4345900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0267371000, 0.0321876000, 0.0459311000, 0.0805765000, 0.1679116000, 0.3875590000, 0.9413490000", \
                        "0.0267390000, 0.0321914000, 0.0459456000, 0.0806046000, 0.1677700000, 0.3876640000, 0.9413510000", \
                        "0.0273390000, 0.0322910000, 0.0460100000, 0.0806350000, 0.1679820000, 0.3875490000, 0.9413660000", \
                        "0.0402950000, 0.0435840000, 0.0531640000, 0.0823300000, 0.1681440000, 0.3876220000, 0.9413190000", \
                        "0.0701940000, 0.0755330000, 0.0867760000, 0.1093980000, 0.1760890000, 0.3874730000, 0.9413370000", \
                        "0.1214340000, 0.1301650000, 0.1483830000, 0.1832300000, 0.2444690000, 0.4093980000, 0.9413100000", \
                        "0.2079600000, 0.2233800000, 0.2558600000, 0.3146400000, 0.4113100000, 0.5685500000, 0.9877200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0308904000, 0.0345207000, 0.0433914000, 0.0650198000, 0.1191430000, 0.2551350000, 0.5978770000", \
                        "0.0348406000, 0.0385641000, 0.0476512000, 0.0696643000, 0.1237410000, 0.2593740000, 0.6023090000", \
                        "0.0455608000, 0.0492160000, 0.0583708000, 0.0807173000, 0.1352940000, 0.2713590000, 0.6142250000", \
                        "0.0642786000, 0.0700260000, 0.0824457000, 0.1071190000, 0.1620530000, 0.2987940000, 0.6418600000", \
                        "0.0889417000, 0.0979086000, 0.1175700000, 0.1558350000, 0.2243770000, 0.3615990000, 0.7048760000", \
                        "0.1153310000, 0.1299710000, 0.1615340000, 0.2226340000, 0.3297430000, 0.5065850000, 0.8505880000", \
                        "0.1289340000, 0.1524330000, 0.2029930000, 0.3011940000, 0.4719570000, 0.7486730000, 1.1878700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0234417000, 0.0279898000, 0.0394535000, 0.0682480000, 0.1406679000, 0.3227170000, 0.7813590000", \
                        "0.0234089000, 0.0279657000, 0.0394402000, 0.0682754000, 0.1406751000, 0.3227810000, 0.7813590000", \
                        "0.0252004000, 0.0291490000, 0.0397470000, 0.0683350000, 0.1406240000, 0.3227670000, 0.7813900000", \
                        "0.0377150000, 0.0419680000, 0.0510620000, 0.0739690000, 0.1407490000, 0.3227070000, 0.7813140000", \
                        "0.0619040000, 0.0677240000, 0.0806370000, 0.1068050000, 0.1602950000, 0.3240880000, 0.7813690000", \
                        "0.1057010000, 0.1140920000, 0.1328630000, 0.1693700000, 0.2367720000, 0.3722850000, 0.7837900000", \
                        "0.1840800000, 0.1980900000, 0.2278600000, 0.2841700000, 0.3821700000, 0.5528100000, 0.8923300000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0487967000, 0.0530159000, 0.0633562000, 0.0884806000, 0.1509120000, 0.3082380000, 0.7022050000", \
                        "0.0543968000, 0.0586736000, 0.0691537000, 0.0946423000, 0.1568980000, 0.3135880000, 0.7068340000", \
                        "0.0683293000, 0.0726487000, 0.0832465000, 0.1090050000, 0.1719110000, 0.3287420000, 0.7231020000", \
                        "0.1025040000, 0.1066780000, 0.1171040000, 0.1429180000, 0.2062270000, 0.3637260000, 0.7583490000", \
                        "0.1671490000, 0.1742550000, 0.1896980000, 0.2217870000, 0.2860630000, 0.4437150000, 0.8386300000", \
                        "0.2742280000, 0.2863360000, 0.3121370000, 0.3654080000, 0.4618830000, 0.6288470000, 1.0236600000", \
                        "0.4492810000, 0.4684870000, 0.5122300000, 0.6014780000, 0.7635670000, 1.0270000000, 1.4514400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0385484000, 0.0440538000, 0.0578935000, 0.0926793000, 0.1802243000, 0.4003280000, 0.9547410000", \
                        "0.0385585000, 0.0440696000, 0.0579145000, 0.0927110000, 0.1802650000, 0.4004350000, 0.9547160000", \
                        "0.0385320000, 0.0440960000, 0.0579760000, 0.0927650000, 0.1803240000, 0.4004450000, 0.9547320000", \
                        "0.0442160000, 0.0487700000, 0.0605230000, 0.0933100000, 0.1805460000, 0.4004760000, 0.9546620000", \
                        "0.0730130000, 0.0777940000, 0.0889250000, 0.1134610000, 0.1861200000, 0.4003590000, 0.9547230000", \
                        "0.1247670000, 0.1328410000, 0.1502880000, 0.1839540000, 0.2466270000, 0.4190220000, 0.9547100000", \
                        "0.2156700000, 0.2293900000, 0.2593300000, 0.3161500000, 0.4121800000, 0.5705800000, 0.9980200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0396900000, 0.0432226000, 0.0519487000, 0.0734995000, 0.1275840000, 0.2634770000, 0.6062520000", \
                        "0.0446286000, 0.0482456000, 0.0571290000, 0.0788825000, 0.1328790000, 0.2682460000, 0.6111520000", \
                        "0.0555785000, 0.0592358000, 0.0682780000, 0.0904327000, 0.1450720000, 0.2808970000, 0.6232330000", \
                        "0.0756810000, 0.0801306000, 0.0905728000, 0.1139210000, 0.1688900000, 0.3055210000, 0.6485170000", \
                        "0.1066010000, 0.1130710000, 0.1276000000, 0.1586080000, 0.2216310000, 0.3595760000, 0.7030470000", \
                        "0.1455920000, 0.1563500000, 0.1804580000, 0.2287840000, 0.3173770000, 0.4808920000, 0.8279960000", \
                        "0.1762360000, 0.1955170000, 0.2376010000, 0.3196460000, 0.4626940000, 0.6978860000, 1.1096000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0234845000, 0.0280147000, 0.0394483000, 0.0681948000, 0.1407103000, 0.3227880000, 0.7814070000", \
                        "0.0235022000, 0.0280314000, 0.0394698000, 0.0682198000, 0.1405830000, 0.3227260000, 0.7814050000", \
                        "0.0237990000, 0.0282840000, 0.0395990000, 0.0683080000, 0.1408270000, 0.3227040000, 0.7813740000", \
                        "0.0303750000, 0.0344290000, 0.0443490000, 0.0707190000, 0.1411070000, 0.3228010000, 0.7814050000", \
                        "0.0471490000, 0.0520240000, 0.0638680000, 0.0902750000, 0.1516390000, 0.3239460000, 0.7813940000", \
                        "0.0823460000, 0.0890250000, 0.1038150000, 0.1347450000, 0.2002640000, 0.3531030000, 0.7841700000", \
                        "0.1543400000, 0.1636200000, 0.1850900000, 0.2279200000, 0.3097100000, 0.4730100000, 0.8530400000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0108857479, 0.0110269313, 0.0110415462, 0.0107612703, 0.0127455716, 0.0106622849, 0.0078407818", \
                        "0.0104938645, 0.0106147742, 0.0111107035, 0.0115802908, 0.0110098706, 0.0107530804, 0.0080282587", \
                        "0.0100244897, 0.0101207822, 0.0106118130, 0.0106539251, 0.0108978964, 0.0104346008, 0.0076871586", \
                        "0.0099269989, 0.0098978765, 0.0100197577, 0.0102732861, 0.0107765304, 0.0103910640, 0.0078953364", \
                        "0.0097607098, 0.0099185427, 0.0099200613, 0.0100743005, 0.0103005300, 0.0102318243, 0.0080749055", \
                        "0.0101648744, 0.0100546879, 0.0100399792, 0.0100777453, 0.0101531496, 0.0101696252, 0.0084854283", \
                        "0.0111295735, 0.0109783254, 0.0108744332, 0.0107161304, 0.0105315809, 0.0103959344, 0.0092369072");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0006405429, 0.0008067852, 0.0009349942, 0.0016351064, 0.0004678465, 0.0010718804, 0.0010900816", \
                        "0.0003255373, 0.0006021892, 0.0015146845, 0.0008490626, 0.0004635926, 0.0009792469, 0.0009721407", \
                        "-0.0000646596, 0.0000593428, 0.0000636437, 0.0006094019, 0.0008554126, 0.0008737648, 0.0009458474", \
                        "-0.0005372230, -0.0003045203, -0.0001607491, 0.0001272586, 0.0004206315, 0.0007256439, 0.0008847089", \
                        "-0.0005323697, -0.0005968186, -0.0004649246, -0.0003053903, 0.0000724151, 0.0004822050, 0.0007602035", \
                        "-0.0004272055, -0.0003886558, -0.0004032030, -0.0003585781, -0.0001860473, 0.0001233722, 0.0004814731", \
                        "0.0005398147, 0.0005288116, 0.0004099854, 0.0002318592, 0.0000786618, 0.0000789333, 0.0003196613");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0156672022, 0.0156986032, 0.0155515510, 0.0151110777, 0.0170261972, 0.0149665470, 0.0121763488", \
                        "0.0153932390, 0.0154062951, 0.0157193568, 0.0159797086, 0.0152547915, 0.0148962571, 0.0121847459", \
                        "0.0149663022, 0.0150079214, 0.0153625811, 0.0151967476, 0.0152328879, 0.0146339768, 0.0118642557", \
                        "0.0148171076, 0.0147618955, 0.0148662128, 0.0150200363, 0.0152919530, 0.0147103968, 0.0121243769", \
                        "0.0146304341, 0.0147391063, 0.0146908600, 0.0148548274, 0.0150404665, 0.0147680646, 0.0124300463", \
                        "0.0148645133, 0.0148106850, 0.0148626113, 0.0148943191, 0.0150170299, 0.0149603326, 0.0130709029", \
                        "0.0157054017, 0.0156079546, 0.0155674574, 0.0154988000, 0.0154224132, 0.0153558005, 0.0141051531");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0008397666, 0.0008975744, 0.0008048783, 0.0015748016, -0.0001418435, 0.0010131901, 0.0010237130", \
                        "0.0004974384, 0.0003852173, 0.0004100944, 0.0004188229, 0.0008811640, 0.0009158623, 0.0009129774", \
                        "0.0001775197, 0.0002687049, 0.0002061096, 0.0006700886, 0.0008641382, 0.0008393544, 0.0008918539", \
                        "-0.0002678281, -0.0000849929, 0.0000274450, 0.0002675512, 0.0004696525, 0.0007384548, 0.0008529568", \
                        "-0.0003606683, -0.0003442569, -0.0002902764, -0.0000886926, 0.0001938763, 0.0005341151, 0.0007445194", \
                        "-0.0005683574, -0.0004941425, -0.0004295701, -0.0003288976, -0.0000950613, 0.0001935417, 0.0004966297", \
                        "-0.0002351775, -0.0002222001, -0.0002337068, -0.0002198907, -0.0001604107, 0.0000015035, 0.0002997036");
                }
            }
        }
    }
}
