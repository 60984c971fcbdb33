/* sky130_fd_sc_hd__nand2_1__ss_100C_1v60, written by python -m itty_carry.kitchar from build/kitchar/ss/sky130_fd_sc_hd__nand2_1.json */
library ("sky130_fd_sc_hd__nand2_1__ss_100C_1v60") {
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
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0092133520;
        leakage_power () {
            when : "!A&!B";
            value : 0.0060636160;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0091116960;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0134132320;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0082648640;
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
            capacitance : 0.0024312187;
            rise_capacitance : 0.0024307500;
            fall_capacitance : 0.0024316875;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023600625;
            rise_capacitance : 0.0023766125;
            fall_capacitance : 0.0023435125;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A|!B)";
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
                    values("0.0403842000, 0.0475533000, 0.0634362000, 0.0989516000, 0.1796860000, 0.3650980000, 0.7923960000", \
                        "0.0456643000, 0.0529576000, 0.0691500000, 0.1051180000, 0.1861210000, 0.3706150000, 0.7976560000", \
                        "0.0593803000, 0.0665783000, 0.0828285000, 0.1191730000, 0.2008280000, 0.3865000000, 0.8138180000", \
                        "0.0919619000, 0.1002130000, 0.1162990000, 0.1525060000, 0.2345800000, 0.4212240000, 0.8489430000", \
                        "0.1478000000, 0.1615920000, 0.1874510000, 0.2315750000, 0.3135930000, 0.5006570000, 0.9289120000", \
                        "0.2387620000, 0.2622070000, 0.3060440000, 0.3797820000, 0.4944970000, 0.6849280000, 1.1133000000", \
                        "0.3862220000, 0.4251010000, 0.4986680000, 0.6236280000, 0.8166860000, 1.0981000000, 1.5401500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0341924000, 0.0435112000, 0.0649569000, 0.1142840000, 0.2277710000, 0.4889770000, 1.0894820000", \
                        "0.0341979000, 0.0435206000, 0.0649581000, 0.1142997000, 0.2278150000, 0.4889420000, 1.0895050000", \
                        "0.0342440000, 0.0435630000, 0.0649990000, 0.1143380000, 0.2278210000, 0.4889730000, 1.0895100000", \
                        "0.0446150000, 0.0510830000, 0.0684460000, 0.1144380000, 0.2279420000, 0.4889150000, 1.0895430000", \
                        "0.0763900000, 0.0847500000, 0.0997240000, 0.1325740000, 0.2305800000, 0.4888600000, 1.0895200000", \
                        "0.1324020000, 0.1447010000, 0.1686460000, 0.2093980000, 0.2834130000, 0.4992800000, 1.0895300000", \
                        "0.2279800000, 0.2500000000, 0.2903800000, 0.3569500000, 0.4609600000, 0.6325400000, 1.1191800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0361220000, 0.0421609000, 0.0557435000, 0.0864236000, 0.1564180000, 0.3180530000, 0.6898370000", \
                        "0.0402112000, 0.0463909000, 0.0602057000, 0.0911927000, 0.1614300000, 0.3224180000, 0.6943070000", \
                        "0.0508420000, 0.0570729000, 0.0710655000, 0.1023910000, 0.1731000000, 0.3344510000, 0.7062300000", \
                        "0.0721623000, 0.0806621000, 0.0971582000, 0.1288520000, 0.1999180000, 0.3619520000, 0.7338570000", \
                        "0.1010620000, 0.1143920000, 0.1402300000, 0.1857450000, 0.2625530000, 0.4247850000, 0.7969130000", \
                        "0.1349800000, 0.1564190000, 0.1974910000, 0.2695380000, 0.3864860000, 0.5709170000, 0.9425720000", \
                        "0.1603320000, 0.1948750000, 0.2607810000, 0.3759760000, 0.5613170000, 0.8464710000, 1.2810700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0297331000, 0.0374774000, 0.0552659000, 0.0961752000, 0.1902362000, 0.4066910000, 0.9040620000", \
                        "0.0297366000, 0.0374849000, 0.0552887000, 0.0962096000, 0.1902770000, 0.4066390000, 0.9040900000", \
                        "0.0307710000, 0.0379030000, 0.0552730000, 0.0962160000, 0.1903300000, 0.4065890000, 0.9041250000", \
                        "0.0435830000, 0.0498500000, 0.0630310000, 0.0986290000, 0.1904560000, 0.4066880000, 0.9040620000", \
                        "0.0704020000, 0.0783210000, 0.0957530000, 0.1272730000, 0.2017010000, 0.4065750000, 0.9041150000", \
                        "0.1177500000, 0.1307060000, 0.1545290000, 0.1986140000, 0.2757950000, 0.4404140000, 0.9043300000", \
                        "0.2038200000, 0.2239300000, 0.2617200000, 0.3272000000, 0.4357000000, 0.6180700000, 0.9915300000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0521482000, 0.0591133000, 0.0748275000, 0.1103190000, 0.1909080000, 0.3764370000, 0.8042290000", \
                        "0.0578753000, 0.0649163000, 0.0807779000, 0.1164950000, 0.1974300000, 0.3816800000, 0.8089470000", \
                        "0.0719319000, 0.0790362000, 0.0950269000, 0.1309990000, 0.2123570000, 0.3978830000, 0.8252650000", \
                        "0.1060020000, 0.1130090000, 0.1289660000, 0.1650140000, 0.2466880000, 0.4329660000, 0.8605630000", \
                        "0.1728380000, 0.1837610000, 0.2055600000, 0.2447980000, 0.3264310000, 0.5130910000, 0.9409060000", \
                        "0.2836250000, 0.3016650000, 0.3376990000, 0.4029390000, 0.5098840000, 0.6981470000, 1.1259800000", \
                        "0.4630250000, 0.4939510000, 0.5546850000, 0.6644080000, 0.8436940000, 1.1150000000, 1.5536700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0441663000, 0.0535344000, 0.0750687000, 0.1245605000, 0.2383460000, 0.4997600000, 1.1007760000", \
                        "0.0441746000, 0.0535415000, 0.0750838000, 0.1245852000, 0.2383370000, 0.4998520000, 1.1007890000", \
                        "0.0442160000, 0.0535580000, 0.0751180000, 0.1245970000, 0.2383940000, 0.4997250000, 1.1007920000", \
                        "0.0493060000, 0.0571510000, 0.0765530000, 0.1247000000, 0.2384910000, 0.4997840000, 1.1007830000", \
                        "0.0789770000, 0.0866630000, 0.1014010000, 0.1384470000, 0.2405040000, 0.4998270000, 1.1007430000", \
                        "0.1352430000, 0.1471010000, 0.1697210000, 0.2109010000, 0.2877070000, 0.5087500000, 1.1007400000", \
                        "0.2328800000, 0.2534900000, 0.2923200000, 0.3581100000, 0.4623600000, 0.6365100000, 1.1286300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0424012000, 0.0483492000, 0.0618302000, 0.0924555000, 0.1624430000, 0.3241720000, 0.6958870000", \
                        "0.0473502000, 0.0534074000, 0.0670622000, 0.0978450000, 0.1681150000, 0.3287870000, 0.7004580000", \
                        "0.0577239000, 0.0638760000, 0.0777094000, 0.1088540000, 0.1795390000, 0.3406340000, 0.7125470000", \
                        "0.0779122000, 0.0851679000, 0.1004590000, 0.1320720000, 0.2030830000, 0.3651150000, 0.7369610000", \
                        "0.1100190000, 0.1204170000, 0.1411260000, 0.1808260000, 0.2565880000, 0.4192340000, 0.7914890000", \
                        "0.1525380000, 0.1696100000, 0.2026550000, 0.2617590000, 0.3627960000, 0.5430090000, 0.9165740000", \
                        "0.1910050000, 0.2206700000, 0.2772710000, 0.3753920000, 0.5325700000, 0.7797730000, 1.2020700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0297386000, 0.0374752000, 0.0552709000, 0.0961941000, 0.1902790000, 0.4066670000, 0.9041210000", \
                        "0.0297492000, 0.0374933000, 0.0552883000, 0.0961792000, 0.1902050000, 0.4065700000, 0.9040860000", \
                        "0.0300130000, 0.0376260000, 0.0553460000, 0.0962210000, 0.1902840000, 0.4067000000, 0.9040460000", \
                        "0.0371130000, 0.0436420000, 0.0593490000, 0.0975040000, 0.1904370000, 0.4066430000, 0.9040740000", \
                        "0.0554740000, 0.0632280000, 0.0800960000, 0.1144660000, 0.1977750000, 0.4067000000, 0.9041270000", \
                        "0.0945820000, 0.1048560000, 0.1247540000, 0.1640690000, 0.2438930000, 0.4287600000, 0.9050300000", \
                        "0.1728900000, 0.1869400000, 0.2145200000, 0.2660900000, 0.3600300000, 0.5445900000, 0.9623700000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0063153758, 0.0063841149, 0.0064345905, 0.0068438493, 0.0070752801, 0.0059124367, 0.0042733594", \
                        "0.0061254782, 0.0062237912, 0.0062772586, 0.0062665274, 0.0060294845, 0.0059212128, 0.0043405825", \
                        "0.0059549443, 0.0060433962, 0.0062011568, 0.0063798994, 0.0062741292, 0.0057512821, 0.0041727826", \
                        "0.0057132598, 0.0057674789, 0.0059377535, 0.0060964465, 0.0061350961, 0.0057611122, 0.0042875968", \
                        "0.0056957452, 0.0057472256, 0.0057416884, 0.0058395954, 0.0059520709, 0.0057282426, 0.0044040746", \
                        "0.0057958346, 0.0057983554, 0.0058265419, 0.0058271665, 0.0058372937, 0.0057549586, 0.0046628724", \
                        "0.0062504811, 0.0062200744, 0.0061747791, 0.0060889604, 0.0060197668, 0.0058925665, 0.0050895342");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0003435924, 0.0002484596, 0.0007664963, 0.0000201088, 0.0001298411, 0.0004319580, 0.0004488000", \
                        "-0.0001729296, -0.0003252498, 0.0008549614, 0.0012203112, 0.0003657223, 0.0003858254, 0.0004233366", \
                        "-0.0001058254, -0.0000400610, 0.0000490675, 0.0001562526, 0.0003334360, 0.0003811860, 0.0004047295", \
                        "-0.0002424535, -0.0001664486, -0.0001296353, 0.0000217224, 0.0002187033, 0.0003190175, 0.0003782663", \
                        "-0.0003565206, -0.0003452453, -0.0002384369, -0.0001351559, 0.0000468988, 0.0002144731, 0.0003220131", \
                        "-0.0002639721, -0.0002749723, -0.0002812140, -0.0002331021, -0.0000976662, 0.0000426074, 0.0001920918", \
                        "0.0001892674, 0.0001423391, 0.0000646736, -0.0000085885, -0.0000501716, 0.0000043175, 0.0001333604");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0081814297, 0.0081938490, 0.0081858821, 0.0085518431, 0.0087195529, 0.0075349775, 0.0059444205", \
                        "0.0080615526, 0.0080958293, 0.0080646592, 0.0079736258, 0.0076809025, 0.0075042357, 0.0059433913", \
                        "0.0079550955, 0.0079986206, 0.0080775819, 0.0081552659, 0.0079607514, 0.0073821413, 0.0057904963", \
                        "0.0077274558, 0.0077682522, 0.0078943989, 0.0079756562, 0.0079080271, 0.0074459588, 0.0059322481", \
                        "0.0077151676, 0.0077723772, 0.0077223111, 0.0078121432, 0.0078445367, 0.0075110672, 0.0061070792", \
                        "0.0077706811, 0.0077937835, 0.0078136290, 0.0078290253, 0.0078254400, 0.0076691758, 0.0064686478", \
                        "0.0081664082, 0.0081527586, 0.0081319090, 0.0080847890, 0.0080466678, 0.0079134281, 0.0070349318");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0003386881, 0.0003404997, 0.0001852383, 0.0000100219, -0.0004188474, 0.0004237861, 0.0004390617", \
                        "0.0001351563, 0.0001995781, 0.0002876994, 0.0006368915, 0.0004592291, 0.0003738214, 0.0004125355", \
                        "0.0000102799, 0.0000585399, 0.0001188125, 0.0001992414, 0.0003390377, 0.0003769806, 0.0003970256", \
                        "-0.0000989831, -0.0000524613, -0.0000176929, 0.0001030282, 0.0002487922, 0.0003260398, 0.0003793537", \
                        "-0.0002450092, -0.0002298173, -0.0001410503, -0.0000447713, 0.0001152505, 0.0002455406, 0.0003319870", \
                        "-0.0002938479, -0.0002739011, -0.0002513889, -0.0001792036, -0.0000385612, 0.0000883686, 0.0002147882", \
                        "-0.0001390920, -0.0001455155, -0.0001657902, -0.0001518356, -0.0001067772, 0.0000011259, 0.0001444343");
                }
            }
        }
    }
}
