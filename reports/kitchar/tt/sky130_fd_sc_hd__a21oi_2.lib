/* sky130_fd_sc_hd__a21oi_2__tt_025C_1v80, written by python -m itty_carry.kitchar from build/kitchar/tt/sky130_fd_sc_hd__a21oi_2.json */
library ("sky130_fd_sc_hd__a21oi_2__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__a21oi_2") {
        area : 8.7584000000;
        cell_leakage_power : 0.0149391045;
        leakage_power () {
            when : "!A1&!A2&!B1";
            value : 0.0135545940;
        }
        leakage_power () {
            when : "!A1&!A2&B1";
            value : 0.0118933560;
        }
        leakage_power () {
            when : "!A1&A2&!B1";
            value : 0.0137763720;
        }
        leakage_power () {
            when : "!A1&A2&B1";
            value : 0.0118930860;
        }
        leakage_power () {
            when : "A1&!A2&!B1";
            value : 0.0237996000;
        }
        leakage_power () {
            when : "A1&!A2&B1";
            value : 0.0118931220;
        }
        leakage_power () {
            when : "A1&A2&!B1";
            value : 0.0208101600;
        }
        leakage_power () {
            when : "A1&A2&B1";
            value : 0.0118925460;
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
            capacitance : 0.0046630861;
            rise_capacitance : 0.0046377333;
            fall_capacitance : 0.0046884389;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0050473611;
            rise_capacitance : 0.0050388889;
            fall_capacitance : 0.0050558333;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0048280139;
            rise_capacitance : 0.0048326833;
            fall_capacitance : 0.0048233444;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A1&!B1)|(!A2&!B1))";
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
                    values("0.0649118000, 0.0713816000, 0.0870629000, 0.1248050000, 0.2178370000, 0.4505630000, 1.0355400000", \
                        "0.0690643000, 0.0754892000, 0.0912691000, 0.1296240000, 0.2230070000, 0.4560020000, 1.0413800000", \
                        "0.0816588000, 0.0878954000, 0.1033710000, 0.1416130000, 0.2358530000, 0.4695730000, 1.0553900000", \
                        "0.1105620000, 0.1168240000, 0.1320480000, 0.1697330000, 0.2638110000, 0.4983770000, 1.0850400000", \
                        "0.1611360000, 0.1693860000, 0.1886380000, 0.2311190000, 0.3252100000, 0.5594770000, 1.1468500000", \
                        "0.2418070000, 0.2548150000, 0.2837840000, 0.3432110000, 0.4596690000, 0.6996660000, 1.2872400000", \
                        "0.3669120000, 0.3883090000, 0.4356500000, 0.5302140000, 0.7017970000, 1.0066900000, 1.6115400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0411301000, 0.0490548000, 0.0690523000, 0.1194420000, 0.2461380000, 0.5647780000, 1.3675220000", \
                        "0.0412217000, 0.0491303000, 0.0690970000, 0.1194590000, 0.2461420000, 0.5647060000, 1.3675220000", \
                        "0.0413780000, 0.0492240000, 0.0691700000, 0.1194840000, 0.2461120000, 0.5648010000, 1.3675210000", \
                        "0.0440920000, 0.0512550000, 0.0701660000, 0.1195860000, 0.2460760000, 0.5646940000, 1.3675160000", \
                        "0.0610760000, 0.0682470000, 0.0860000000, 0.1296010000, 0.2481970000, 0.5646830000, 1.3675260000", \
                        "0.0979340000, 0.1065990000, 0.1268360000, 0.1739770000, 0.2813940000, 0.5723600000, 1.3675300000", \
                        "0.1746300000, 0.1862600000, 0.2132600000, 0.2717100000, 0.3923200000, 0.6575900000, 1.3854600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0258587000, 0.0284662000, 0.0346413000, 0.0489830000, 0.0831286000, 0.1665570000, 0.3743110000", \
                        "0.0301726000, 0.0327486000, 0.0389122000, 0.0533099000, 0.0871863000, 0.1705730000, 0.3783400000", \
                        "0.0411320000, 0.0436881000, 0.0494814000, 0.0636922000, 0.0977159000, 0.1809100000, 0.3886860000", \
                        "0.0579727000, 0.0617263000, 0.0702374000, 0.0876189000, 0.1223240000, 0.2056800000, 0.4134690000", \
                        "0.0768745000, 0.0827199000, 0.0953162000, 0.1219720000, 0.1724540000, 0.2629620000, 0.4704450000", \
                        "0.0907184000, 0.0997118000, 0.1186560000, 0.1596580000, 0.2375640000, 0.3731080000, 0.6028240000", \
                        "0.0751996000, 0.0877775000, 0.1176330000, 0.1802780000, 0.3004760000, 0.5106010000, 0.8568390000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0226817000, 0.0254731000, 0.0324705000, 0.0497516000, 0.0935061000, 0.2030349000, 0.4794640000", \
                        "0.0220104000, 0.0249843000, 0.0321889000, 0.0497817000, 0.0935067000, 0.2031290000, 0.4794550000", \
                        "0.0242819000, 0.0266768000, 0.0331259000, 0.0498570000, 0.0935950000, 0.2030430000, 0.4794660000", \
                        "0.0356570000, 0.0386300000, 0.0456390000, 0.0596700000, 0.0975560000, 0.2028310000, 0.4793510000", \
                        "0.0561880000, 0.0613260000, 0.0709690000, 0.0904640000, 0.1280960000, 0.2154850000, 0.4793940000", \
                        "0.0928680000, 0.0996660000, 0.1144080000, 0.1434480000, 0.1967350000, 0.2923190000, 0.5098950000", \
                        "0.1556200000, 0.1664700000, 0.1898800000, 0.2360100000, 0.3179700000, 0.4552700000, 0.6917500000");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0858274000, 0.0918893000, 0.1068870000, 0.1437210000, 0.2361250000, 0.4687340000, 1.0537000000", \
                        "0.0906773000, 0.0967979000, 0.1119690000, 0.1493780000, 0.2417530000, 0.4738620000, 1.0589900000", \
                        "0.1036450000, 0.1097560000, 0.1249520000, 0.1625370000, 0.2557360000, 0.4884860000, 1.0738000000", \
                        "0.1329900000, 0.1391170000, 0.1542480000, 0.1917310000, 0.2851330000, 0.5185610000, 1.1042600000", \
                        "0.1900100000, 0.1975810000, 0.2148790000, 0.2543820000, 0.3477160000, 0.5811420000, 1.1672300000", \
                        "0.2871250000, 0.2973790000, 0.3213680000, 0.3746170000, 0.4851430000, 0.7224750000, 1.3090200000", \
                        "0.4406870000, 0.4576590000, 0.4963990000, 0.5784210000, 0.7370650000, 1.0329800000, 1.6344400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0564810000, 0.0645304000, 0.0847307000, 0.1353930000, 0.2623900000, 0.5815250000, 1.3847060000", \
                        "0.0565070000, 0.0645520000, 0.0847530000, 0.1354130000, 0.2623450000, 0.5814920000, 1.3847220000", \
                        "0.0565600000, 0.0646060000, 0.0847680000, 0.1353820000, 0.2625080000, 0.5815240000, 1.3847190000", \
                        "0.0573210000, 0.0652040000, 0.0851710000, 0.1355930000, 0.2626150000, 0.5815100000, 1.3846760000", \
                        "0.0721310000, 0.0790260000, 0.0969430000, 0.1428770000, 0.2637560000, 0.5815050000, 1.3847160000", \
                        "0.1082230000, 0.1168900000, 0.1368130000, 0.1839660000, 0.2928090000, 0.5878500000, 1.3847100000", \
                        "0.1849200000, 0.1962800000, 0.2224100000, 0.2803900000, 0.4011200000, 0.6685100000, 1.4012900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0306572000, 0.0332596000, 0.0394188000, 0.0537424000, 0.0877935000, 0.1712000000, 0.3789520000", \
                        "0.0348858000, 0.0374874000, 0.0436794000, 0.0581737000, 0.0918334000, 0.1750080000, 0.3827660000", \
                        "0.0440792000, 0.0466723000, 0.0527410000, 0.0671660000, 0.1014360000, 0.1851370000, 0.3929130000", \
                        "0.0599018000, 0.0631334000, 0.0706632000, 0.0868596000, 0.1221240000, 0.2058050000, 0.4137220000", \
                        "0.0807346000, 0.0856784000, 0.0962841000, 0.1189430000, 0.1639190000, 0.2534890000, 0.4620740000", \
                        "0.0990050000, 0.1067500000, 0.1233400000, 0.1588770000, 0.2261260000, 0.3459070000, 0.5721320000", \
                        "0.0906458000, 0.1025710000, 0.1293570000, 0.1859480000, 0.2932180000, 0.4778450000, 0.7847820000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0226213000, 0.0254161000, 0.0324136000, 0.0497631000, 0.0932140000, 0.2027940000, 0.4794020000", \
                        "0.0224039000, 0.0252324000, 0.0322831000, 0.0498063000, 0.0935065000, 0.2030700000, 0.4794700000", \
                        "0.0234362000, 0.0260248000, 0.0327380000, 0.0496780000, 0.0935780000, 0.2028360000, 0.4794140000", \
                        "0.0309730000, 0.0337330000, 0.0403180000, 0.0554530000, 0.0962510000, 0.2028730000, 0.4793440000", \
                        "0.0494480000, 0.0524170000, 0.0605230000, 0.0779180000, 0.1145380000, 0.2107250000, 0.4794740000", \
                        "0.0830950000, 0.0873050000, 0.0978550000, 0.1204760000, 0.1655010000, 0.2600910000, 0.4985790000", \
                        "0.1434300000, 0.1505400000, 0.1671300000, 0.2014500000, 0.2657300000, 0.3825500000, 0.6168100000");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0612387000, 0.0675296000, 0.0830173000, 0.1206700000, 0.2139490000, 0.4470720000, 1.0323100000", \
                        "0.0646522000, 0.0709185000, 0.0864427000, 0.1245570000, 0.2178980000, 0.4507110000, 1.0364100000", \
                        "0.0756782000, 0.0818269000, 0.0971919000, 0.1351980000, 0.2291410000, 0.4628950000, 1.0490500000", \
                        "0.1049960000, 0.1107570000, 0.1256520000, 0.1632150000, 0.2568140000, 0.4910530000, 1.0779100000", \
                        "0.1613960000, 0.1703600000, 0.1898720000, 0.2317600000, 0.3242720000, 0.5576020000, 1.1444100000", \
                        "0.2527620000, 0.2660000000, 0.2961910000, 0.3595680000, 0.4802500000, 0.7151960000, 1.3002100000", \
                        "0.4079260000, 0.4270980000, 0.4717140000, 0.5667470000, 0.7501380000, 1.0716500000, 1.6654300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0562472000, 0.0643530000, 0.0846457000, 0.1353775000, 0.2624440000, 0.5815140000, 1.3847170000", \
                        "0.0561379000, 0.0642682000, 0.0846075000, 0.1353870000, 0.2624260000, 0.5814200000, 1.3847170000", \
                        "0.0556640000, 0.0639190000, 0.0844550000, 0.1354020000, 0.2624940000, 0.5815280000, 1.3847090000", \
                        "0.0605080000, 0.0676410000, 0.0859410000, 0.1349290000, 0.2625210000, 0.5814630000, 1.3847150000", \
                        "0.0867280000, 0.0947810000, 0.1120670000, 0.1515630000, 0.2649360000, 0.5814390000, 1.3847170000", \
                        "0.1316810000, 0.1419670000, 0.1674090000, 0.2171470000, 0.3164970000, 0.5911200000, 1.3847100000", \
                        "0.2031200000, 0.2199100000, 0.2573400000, 0.3333500000, 0.4705700000, 0.7190600000, 1.4068000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0132339000, 0.0145986000, 0.0178964000, 0.0257973000, 0.0455701000, 0.0949293000, 0.2190370000", \
                        "0.0178399000, 0.0193698000, 0.0227421000, 0.0308531000, 0.0503551000, 0.0998239000, 0.2239150000", \
                        "0.0242456000, 0.0267237000, 0.0319916000, 0.0420447000, 0.0620312000, 0.1111950000, 0.2354060000", \
                        "0.0310439000, 0.0350134000, 0.0433937000, 0.0595256000, 0.0873866000, 0.1381280000, 0.2622770000", \
                        "0.0350548000, 0.0412193000, 0.0540366000, 0.0800293000, 0.1243080000, 0.1963940000, 0.3236650000", \
                        "0.0236998000, 0.0338806000, 0.0550379000, 0.0957022000, 0.1666270000, 0.2809700000, 0.4601860000", \
                        "-0.0309061000, -0.0151681000, 0.0180743000, 0.0833142000, 0.1964680000, 0.3789140000, 0.6617870000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0101858000, 0.0120804000, 0.0166679000, 0.0275155000, 0.0540317000, 0.1185722000, 0.2819500000", \
                        "0.0116574000, 0.0131558000, 0.0171325000, 0.0275588000, 0.0540635000, 0.1188647000, 0.2819490000", \
                        "0.0197461000, 0.0209279000, 0.0236698000, 0.0314476000, 0.0548340000, 0.1188150000, 0.2819240000", \
                        "0.0345300000, 0.0360560000, 0.0398070000, 0.0483200000, 0.0667630000, 0.1216520000, 0.2818430000", \
                        "0.0611720000, 0.0631200000, 0.0683610000, 0.0804780000, 0.1043550000, 0.1492020000, 0.2868020000", \
                        "0.1070610000, 0.1099220000, 0.1180650000, 0.1352940000, 0.1703920000, 0.2349490000, 0.3508640000", \
                        "0.1906200000, 0.1947300000, 0.2064600000, 0.2335100000, 0.2878300000, 0.3850600000, 0.5492600000");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0209275057, 0.0210750816, 0.0214212008, 0.0206279171, 0.0215900603, 0.0203809263, 0.0165868453", \
                        "0.0204376377, 0.0205590279, 0.0207370471, 0.0211602697, 0.0213215363, 0.0204611489, 0.0166020435", \
                        "0.0201158300, 0.0200370958, 0.0201728224, 0.0204982305, 0.0208892839, 0.0200769181, 0.0164830279", \
                        "0.0197712870, 0.0196723259, 0.0198269638, 0.0202668796, 0.0202871658, 0.0197653265, 0.0164271099", \
                        "0.0196376333, 0.0198473790, 0.0198788871, 0.0198575573, 0.0200377445, 0.0195624533, 0.0165726786", \
                        "0.0197293931, 0.0195898093, 0.0197840856, 0.0198435541, 0.0197999875, 0.0196458974, 0.0169030989", \
                        "0.0204335296, 0.0202570691, 0.0202803577, 0.0201699634, 0.0200986738, 0.0199297871, 0.0182265110");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0027638426, 0.0026765420, 0.0025049970, 0.0037672627, 0.0031863497, 0.0033526018, 0.0036121796", \
                        "0.0024402264, 0.0025114589, 0.0029965851, 0.0019599626, 0.0028700301, 0.0030534964, 0.0032524971", \
                        "0.0019896527, 0.0022218562, 0.0024682355, 0.0024442653, 0.0025838286, 0.0028151797, 0.0030800214", \
                        "0.0015259438, 0.0017593079, 0.0018954153, 0.0019246598, 0.0023573703, 0.0026866037, 0.0029783161", \
                        "0.0014118835, 0.0013799924, 0.0015134341, 0.0017503299, 0.0020774054, 0.0024891501, 0.0028635634", \
                        "0.0019509927, 0.0019123129, 0.0018771082, 0.0018999587, 0.0021010386, 0.0023062545, 0.0028691419", \
                        "0.0041314631, 0.0041053642, 0.0039022334, 0.0036031152, 0.0032154970, 0.0029871691, 0.0029625577");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0266600943, 0.0266968962, 0.0268321376, 0.0244068355, 0.0265728988, 0.0251805617, 0.0214709613", \
                        "0.0263422415, 0.0263772404, 0.0263485378, 0.0262753872, 0.0263605524, 0.0252550714, 0.0212899493", \
                        "0.0261065502, 0.0259866911, 0.0260207477, 0.0261546444, 0.0261791465, 0.0250748520, 0.0213397393", \
                        "0.0257876257, 0.0256597715, 0.0258147321, 0.0261356461, 0.0258655353, 0.0249927975, 0.0214015930", \
                        "0.0256710613, 0.0258958669, 0.0258048236, 0.0258366616, 0.0258933893, 0.0251218474, 0.0217878458", \
                        "0.0257276899, 0.0256416981, 0.0257771264, 0.0258651901, 0.0257958618, 0.0255184843, 0.0224664283", \
                        "0.0261359869, 0.0260072118, 0.0261061129, 0.0260966687, 0.0261187336, 0.0259626286, 0.0241114442");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0025551604, 0.0026197268, 0.0023494772, 0.0038103250, 0.0030527766, 0.0032274151, 0.0034804573", \
                        "0.0022823979, 0.0023902764, 0.0025781621, 0.0019907206, 0.0027155711, 0.0028928149, 0.0030921766", \
                        "0.0019060927, 0.0021734412, 0.0024036627, 0.0024205352, 0.0024374934, 0.0026450216, 0.0029123489", \
                        "0.0014607105, 0.0017277821, 0.0018412282, 0.0018783809, 0.0022238112, 0.0025350014, 0.0028154149", \
                        "0.0013031178, 0.0012657586, 0.0013306497, 0.0015937141, 0.0019529270, 0.0023458014, 0.0027034833", \
                        "0.0011984127, 0.0013261679, 0.0013289877, 0.0014430167, 0.0017875602, 0.0020774392, 0.0026604532", \
                        "0.0025509543, 0.0025198955, 0.0024324456, 0.0023457966, 0.0022611576, 0.0023761221, 0.0025802513");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "!A1&!A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0153131738, 0.0154697450, 0.0158433131, 0.0151343537, 0.0162561960, 0.0164132271, 0.0161264910", \
                        "0.0148793782, 0.0149808052, 0.0150746380, 0.0160446594, 0.0159915482, 0.0162401637, 0.0161298214", \
                        "0.0146864163, 0.0145703775, 0.0146517432, 0.0148623202, 0.0154538316, 0.0156642444, 0.0156572180", \
                        "0.0146702363, 0.0144931132, 0.0145282769, 0.0148884483, 0.0150338513, 0.0154431921, 0.0156085093", \
                        "0.0148409363, 0.0149258069, 0.0149054948, 0.0148117357, 0.0148905764, 0.0151226575, 0.0153168852", \
                        "0.0159599003, 0.0158251467, 0.0157353906, 0.0155691382, 0.0152603334, 0.0152525523, 0.0150394290", \
                        "0.0190113036, 0.0187960463, 0.0184472765, 0.0179005749, 0.0172082670, 0.0163989117, 0.0157626286");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("-0.0026057854, -0.0024747498, -0.0024464164, -0.0008869148, -0.0019358889, -0.0019391552, -0.0018407694", \
                        "-0.0030280719, -0.0028317822, -0.0025216932, -0.0027371377, -0.0019864051, -0.0018589116, -0.0018359165", \
                        "-0.0035619965, -0.0032912545, -0.0028652416, -0.0019080621, -0.0022004780, -0.0019177049, -0.0018049214", \
                        "-0.0039220086, -0.0036298823, -0.0035153571, -0.0033593324, -0.0025561898, -0.0020945347, -0.0018468293", \
                        "-0.0037249487, -0.0038047569, -0.0037116204, -0.0035095722, -0.0030436719, -0.0024719109, -0.0020326382", \
                        "-0.0027770441, -0.0028568485, -0.0030294432, -0.0031806915, -0.0031022310, -0.0028483801, -0.0021722159", \
                        "0.0004318641, 0.0002350176, -0.0002389384, -0.0009254865, -0.0017023363, -0.0021897104, -0.0022445268");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "!A1&A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0153166127, 0.0154714983, 0.0158422848, 0.0151010535, 0.0159802908, 0.0150359408, 0.0112727698", \
                        "0.0148813183, 0.0149838286, 0.0150740206, 0.0160112670, 0.0157311990, 0.0149040323, 0.0113265140", \
                        "0.0146803477, 0.0145811227, 0.0146620101, 0.0148507411, 0.0152470885, 0.0144649207, 0.0110113369", \
                        "0.0146428194, 0.0145475402, 0.0145875990, 0.0148796002, 0.0148733264, 0.0143063028, 0.0110905708", \
                        "0.0147698360, 0.0148437454, 0.0148518472, 0.0147722642, 0.0147773001, 0.0141802705, 0.0111601511", \
                        "0.0158423837, 0.0157470405, 0.0156494917, 0.0154685230, 0.0151665926, 0.0146459242, 0.0116245436", \
                        "0.0186728424, 0.0184837530, 0.0181709911, 0.0176725258, 0.0170348092, 0.0161055099, 0.0135670731");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("-0.0025239866, -0.0024039345, -0.0024041251, -0.0010811852, -0.0018372602, -0.0018557579, -0.0017571866", \
                        "-0.0028684085, -0.0026837401, -0.0022666025, -0.0026394453, -0.0018481642, -0.0016975998, -0.0016701380", \
                        "-0.0033637596, -0.0030558753, -0.0025922990, -0.0021507954, -0.0019770823, -0.0017224210, -0.0016087415", \
                        "-0.0037606510, -0.0034398936, -0.0032787204, -0.0030744929, -0.0022680745, -0.0018220126, -0.0015895937", \
                        "-0.0036259532, -0.0036998586, -0.0035807915, -0.0033002583, -0.0027644023, -0.0021656869, -0.0017404317", \
                        "-0.0027991094, -0.0028619920, -0.0030138683, -0.0031072773, -0.0029278884, -0.0025647187, -0.0018574345", \
                        "0.0002078647, 0.0000314513, -0.0004078546, -0.0010346235, -0.0017211875, -0.0020728550, -0.0020001503");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "A1&!A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0210589156, 0.0211444773, 0.0214075226, 0.0205395847, 0.0213574740, 0.0203609568, 0.0165892591", \
                        "0.0206153936, 0.0206771308, 0.0206908698, 0.0215311566, 0.0211436689, 0.0202442570, 0.0166487782", \
                        "0.0203009600, 0.0201807879, 0.0202298658, 0.0203776122, 0.0206902469, 0.0198223919, 0.0163414694", \
                        "0.0200145216, 0.0199034860, 0.0200030898, 0.0203638181, 0.0203279584, 0.0196915572, 0.0164351894", \
                        "0.0201206581, 0.0202020353, 0.0202561161, 0.0201923828, 0.0202249042, 0.0195914176, 0.0165302605", \
                        "0.0210700509, 0.0210341884, 0.0209616688, 0.0208445352, 0.0205987176, 0.0200946056, 0.0170370559", \
                        "0.0236580927, 0.0235485500, 0.0233408283, 0.0229701384, 0.0224337590, 0.0215804523, 0.0190426193");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("-0.0025191487, -0.0023976458, -0.0023983611, -0.0011362380, -0.0018214445, -0.0018513561, -0.0017544836", \
                        "-0.0028588679, -0.0026873128, -0.0022709046, -0.0025902057, -0.0018509514, -0.0016920412, -0.0016665893", \
                        "-0.0033607955, -0.0030530574, -0.0026661754, -0.0020022023, -0.0019739609, -0.0017151946, -0.0016048030", \
                        "-0.0037275386, -0.0034518325, -0.0032466506, -0.0030871883, -0.0022616052, -0.0018221174, -0.0015859262", \
                        "-0.0036077043, -0.0036836718, -0.0035427027, -0.0033197811, -0.0027554735, -0.0021592359, -0.0017376298", \
                        "-0.0028467460, -0.0029134792, -0.0030005921, -0.0031092334, -0.0029207147, -0.0025571646, -0.0018290142", \
                        "0.0000846074, -0.0000822393, -0.0004537738, -0.0010540804, -0.0017214342, -0.0020690853, -0.0019977387");
                }
            }
        }
    }
}
