/* sky130_fd_sc_hd__maj3_1__ss_100C_1v60, written by python -m itty_carry.kitchar from build/kitchar/ss/sky130_fd_sc_hd__maj3_1.json */
library ("sky130_fd_sc_hd__maj3_1__ss_100C_1v60") {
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
    cell ("sky130_fd_sc_hd__maj3_1") {
        area : 10.0096000000;
        cell_leakage_power : 0.0233772400;
        leakage_power () {
            when : "!A&!B&!C";
            value : 0.0174148800;
        }
        leakage_power () {
            when : "!A&!B&C";
            value : 0.0221464000;
        }
        leakage_power () {
            when : "!A&B&!C";
            value : 0.0268276800;
        }
        leakage_power () {
            when : "!A&B&C";
            value : 0.0231302400;
        }
        leakage_power () {
            when : "A&!B&!C";
            value : 0.0174651200;
        }
        leakage_power () {
            when : "A&!B&C";
            value : 0.0302441600;
        }
        leakage_power () {
            when : "A&B&!C";
            value : 0.0266872000;
        }
        leakage_power () {
            when : "A&B&C";
            value : 0.0231022400;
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
            capacitance : 0.0028647938;
            rise_capacitance : 0.0028755500;
            fall_capacitance : 0.0028540375;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0028876000;
            rise_capacitance : 0.0029009375;
            fall_capacitance : 0.0028742625;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0034163156;
            rise_capacitance : 0.0034356250;
            fall_capacitance : 0.0033970063;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "((A&B)|(A&C)|(B&C))";
            max_capacitance : 0.0741677000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.2009940000, 0.2112020000, 0.2330370000, 0.2760670000, 0.3624190000, 0.5510950000, 0.9793360000", \
                        "0.2065900000, 0.2167960000, 0.2386300000, 0.2816500000, 0.3681850000, 0.5555300000, 0.9837240000", \
                        "0.2183790000, 0.2285910000, 0.2504140000, 0.2935340000, 0.3803290000, 0.5678910000, 0.9960860000", \
                        "0.2435940000, 0.2538100000, 0.2755660000, 0.3186540000, 0.4053830000, 0.5936870000, 1.0219400000", \
                        "0.3005160000, 0.3106640000, 0.3319400000, 0.3750060000, 0.4616000000, 0.6499210000, 1.0783000000", \
                        "0.4129930000, 0.4240070000, 0.4457280000, 0.4891950000, 0.5770490000, 0.7657190000, 1.1942600000", \
                        "0.5965430000, 0.6090360000, 0.6335830000, 0.6791320000, 0.7689760000, 0.9593690000, 1.3889500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0554200000, 0.0644480000, 0.0844640000, 0.1297140000, 0.2365060000, 0.4923930000, 1.0921030000", \
                        "0.0554140000, 0.0644560000, 0.0844620000, 0.1297150000, 0.2365130000, 0.4922260000, 1.0919830000", \
                        "0.0554430000, 0.0644890000, 0.0844940000, 0.1297460000, 0.2365340000, 0.4923380000, 1.0919910000", \
                        "0.0557690000, 0.0647490000, 0.0847800000, 0.1299540000, 0.2365810000, 0.4922790000, 1.0919360000", \
                        "0.0570050000, 0.0661420000, 0.0857270000, 0.1305330000, 0.2369270000, 0.4923540000, 1.0919930000", \
                        "0.0633280000, 0.0725960000, 0.0920260000, 0.1351690000, 0.2397700000, 0.4930100000, 1.0919700000", \
                        "0.0799200000, 0.0875600000, 0.1056100000, 0.1475000000, 0.2478700000, 0.4972000000, 1.0934500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.5722270000, 0.5858170000, 0.6112190000, 0.6550370000, 0.7270210000, 0.8517150000, 1.0815100000", \
                        "0.5770850000, 0.5906740000, 0.6160990000, 0.6600330000, 0.7328810000, 0.8550390000, 1.0847700000", \
                        "0.5900870000, 0.6036740000, 0.6291090000, 0.6731360000, 0.7463300000, 0.8700140000, 1.0997400000", \
                        "0.6196640000, 0.6332330000, 0.6586780000, 0.7027360000, 0.7760060000, 0.9003260000, 1.1300600000", \
                        "0.6843010000, 0.6979080000, 0.7233240000, 0.7674060000, 0.8407260000, 0.9651710000, 1.1949200000", \
                        "0.8339610000, 0.8474620000, 0.8729870000, 0.9171600000, 0.9903670000, 1.1148200000, 1.3445800000", \
                        "1.1722600000, 1.1863100000, 1.2129700000, 1.2583000000, 1.3326600000, 1.4578900000, 1.6881100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0808090000, 0.0890070000, 0.1060760000, 0.1403360000, 0.2011810000, 0.3132750000, 0.5592160000", \
                        "0.0807990000, 0.0889980000, 0.1060720000, 0.1403350000, 0.2012450000, 0.3132920000, 0.5591560000", \
                        "0.0808140000, 0.0890200000, 0.1060830000, 0.1403810000, 0.2013000000, 0.3132230000, 0.5592100000", \
                        "0.0808840000, 0.0891050000, 0.1061670000, 0.1404660000, 0.2014910000, 0.3135290000, 0.5591460000", \
                        "0.0816150000, 0.0897060000, 0.1068860000, 0.1410780000, 0.2016660000, 0.3134800000, 0.5591300000", \
                        "0.0823900000, 0.0902000000, 0.1073000000, 0.1413500000, 0.2017600000, 0.3134600000, 0.5592900000", \
                        "0.0899000000, 0.0982000000, 0.1152500000, 0.1486500000, 0.2079800000, 0.3176200000, 0.5611700000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1949350000, 0.2059310000, 0.2282190000, 0.2730000000, 0.3610510000, 0.5501120000, 0.9779880000", \
                        "0.2004850000, 0.2114780000, 0.2336640000, 0.2785170000, 0.3666670000, 0.5550640000, 0.9829120000", \
                        "0.2127320000, 0.2237260000, 0.2457120000, 0.2905700000, 0.3789140000, 0.5673290000, 0.9951610000", \
                        "0.2403190000, 0.2512970000, 0.2732780000, 0.3178220000, 0.4061830000, 0.5949340000, 1.0228600000", \
                        "0.3044080000, 0.3153400000, 0.3372330000, 0.3811420000, 0.4694130000, 0.6583350000, 1.0865400000", \
                        "0.4216980000, 0.4337290000, 0.4574750000, 0.5027710000, 0.5934350000, 0.7831470000, 1.2115300000", \
                        "0.5914380000, 0.6052260000, 0.6320770000, 0.6815690000, 0.7760890000, 0.9698070000, 1.4023100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0587240000, 0.0679520000, 0.0882070000, 0.1334070000, 0.2391250000, 0.4930240000, 1.0915510000", \
                        "0.0587160000, 0.0679410000, 0.0882080000, 0.1333920000, 0.2391170000, 0.4928390000, 1.0914690000", \
                        "0.0587380000, 0.0679840000, 0.0882480000, 0.1334550000, 0.2391190000, 0.4929450000, 1.0914530000", \
                        "0.0587640000, 0.0679640000, 0.0883970000, 0.1335660000, 0.2392210000, 0.4928550000, 1.0914030000", \
                        "0.0600340000, 0.0692170000, 0.0894630000, 0.1344660000, 0.2396380000, 0.4928660000, 1.0913810000", \
                        "0.0697570000, 0.0803450000, 0.0994080000, 0.1435390000, 0.2456600000, 0.4946100000, 1.0913900000", \
                        "0.0926600000, 0.1008800000, 0.1191500000, 0.1599900000, 0.2581700000, 0.5044700000, 1.0967900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.5239700000, 0.5377870000, 0.5640370000, 0.6107550000, 0.6894320000, 0.8219340000, 1.0601000000", \
                        "0.5277100000, 0.5415180000, 0.5677740000, 0.6144470000, 0.6935570000, 0.8240070000, 1.0621000000", \
                        "0.5347930000, 0.5485740000, 0.5747850000, 0.6214320000, 0.7003060000, 0.8323790000, 1.0704400000", \
                        "0.5553670000, 0.5691240000, 0.5952740000, 0.6418390000, 0.7206840000, 0.8528670000, 1.0909000000", \
                        "0.6166010000, 0.6302950000, 0.6564110000, 0.7029270000, 0.7816420000, 0.9139080000, 1.1519200000", \
                        "0.7799930000, 0.7936240000, 0.8197950000, 0.8660410000, 0.9445690000, 1.0766700000, 1.3146800000", \
                        "1.1630400000, 1.1778000000, 1.2051000000, 1.2530700000, 1.3330200000, 1.4662700000, 1.7049900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0801610000, 0.0890260000, 0.1080440000, 0.1461120000, 0.2117310000, 0.3276590000, 0.5737420000", \
                        "0.0801150000, 0.0889680000, 0.1079840000, 0.1460360000, 0.2116570000, 0.3275620000, 0.5735330000", \
                        "0.0801130000, 0.0889440000, 0.1079520000, 0.1459840000, 0.2116190000, 0.3273780000, 0.5734990000", \
                        "0.0801690000, 0.0890270000, 0.1080270000, 0.1459870000, 0.2115940000, 0.3273630000, 0.5734120000", \
                        "0.0806800000, 0.0891640000, 0.1080630000, 0.1463510000, 0.2115210000, 0.3270770000, 0.5732700000", \
                        "0.0808300000, 0.0897900000, 0.1084400000, 0.1460000000, 0.2114000000, 0.3270200000, 0.5732000000", \
                        "0.0951700000, 0.1032100000, 0.1207100000, 0.1574200000, 0.2220800000, 0.3347200000, 0.5768200000");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.2018640000, 0.2120720000, 0.2327210000, 0.2758530000, 0.3639290000, 0.5529370000, 0.9807520000", \
                        "0.2071720000, 0.2173780000, 0.2380380000, 0.2817860000, 0.3699960000, 0.5578120000, 0.9855710000", \
                        "0.2193340000, 0.2295430000, 0.2502070000, 0.2937740000, 0.3822280000, 0.5702440000, 0.9980160000", \
                        "0.2470600000, 0.2572660000, 0.2779380000, 0.3190950000, 0.4069400000, 0.5957170000, 1.0235600000", \
                        "0.3115550000, 0.3217810000, 0.3423930000, 0.3833970000, 0.4684110000, 0.6565030000, 1.0852400000", \
                        "0.4377440000, 0.4485630000, 0.4702480000, 0.5126730000, 0.5987540000, 0.7869090000, 1.2157700000", \
                        "0.6213710000, 0.6347940000, 0.6597170000, 0.7055230000, 0.7936940000, 0.9832480000, 1.4139400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0587210000, 0.0679500000, 0.0882000000, 0.1334190000, 0.2390560000, 0.4929690000, 1.0921250000", \
                        "0.0587190000, 0.0679410000, 0.0881890000, 0.1334130000, 0.2390880000, 0.4928800000, 1.0920060000", \
                        "0.0587500000, 0.0679840000, 0.0882130000, 0.1333820000, 0.2390910000, 0.4929320000, 1.0920000000", \
                        "0.0588060000, 0.0680560000, 0.0883870000, 0.1335630000, 0.2392150000, 0.4928350000, 1.0919850000", \
                        "0.0609190000, 0.0697940000, 0.0898020000, 0.1344800000, 0.2396260000, 0.4929570000, 1.0919530000", \
                        "0.0683670000, 0.0768340000, 0.0971810000, 0.1420360000, 0.2452600000, 0.4948000000, 1.0919700000", \
                        "0.0820100000, 0.0909900000, 0.1107500000, 0.1543100000, 0.2556400000, 0.5030800000, 1.0958100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.5903680000, 0.6039880000, 0.6294500000, 0.6735010000, 0.7456470000, 0.8710460000, 1.1008500000", \
                        "0.5942560000, 0.6078760000, 0.6333560000, 0.6774090000, 0.7506880000, 0.8734140000, 1.1031400000", \
                        "0.6026260000, 0.6162290000, 0.6416970000, 0.6857590000, 0.7590210000, 0.8828130000, 1.1125400000", \
                        "0.6250440000, 0.6386210000, 0.6640550000, 0.7080840000, 0.7813670000, 0.9057030000, 1.1354300000", \
                        "0.6874070000, 0.7010350000, 0.7263910000, 0.7704640000, 0.8437040000, 0.9681810000, 1.1979200000", \
                        "0.8501860000, 0.8638330000, 0.8892570000, 0.9333820000, 1.0066600000, 1.1310900000, 1.3608500000", \
                        "1.2406300000, 1.2548300000, 1.2808400000, 1.3253200000, 1.3990900000, 1.5237800000, 1.7537900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0808400000, 0.0889630000, 0.1079770000, 0.1460000000, 0.2115790000, 0.3275650000, 0.5734710000", \
                        "0.0808090000, 0.0889470000, 0.1079540000, 0.1459910000, 0.2116160000, 0.3275570000, 0.5734670000", \
                        "0.0808160000, 0.0889590000, 0.1079670000, 0.1459810000, 0.2115890000, 0.3274510000, 0.5735190000", \
                        "0.0809110000, 0.0890240000, 0.1080440000, 0.1460000000, 0.2116900000, 0.3273900000, 0.5734410000", \
                        "0.0816410000, 0.0895630000, 0.1085790000, 0.1461770000, 0.2118950000, 0.3274280000, 0.5734200000", \
                        "0.0825700000, 0.0897000000, 0.1084600000, 0.1459900000, 0.2113800000, 0.3271500000, 0.5732100000", \
                        "0.0907000000, 0.0990100000, 0.1170000000, 0.1548700000, 0.2214600000, 0.3362100000, 0.5778000000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B&C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0061143087, 0.0061645520, 0.0062461343, 0.0064004564, 0.0065595747, 0.0065661013, 0.0045659438", \
                        "0.0060762572, 0.0061169372, 0.0061919289, 0.0063291978, 0.0065524053, 0.0064734566, 0.0045085728", \
                        "0.0060250071, 0.0060668328, 0.0061458325, 0.0062871845, 0.0064345571, 0.0064183821, 0.0044922526", \
                        "0.0059722850, 0.0060182909, 0.0060894255, 0.0062329152, 0.0063895481, 0.0064450044, 0.0046247186", \
                        "0.0059193387, 0.0059506295, 0.0060097335, 0.0061302670, 0.0063272028, 0.0063938716, 0.0048278834", \
                        "0.0058032951, 0.0058214802, 0.0058806356, 0.0059647209, 0.0061162656, 0.0062460065, 0.0051891482", \
                        "0.0057620919, 0.0057673368, 0.0057970179, 0.0058645680, 0.0059895857, 0.0061492957, 0.0058820304");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0121513411, 0.0125194018, 0.0132736609, 0.0145962752, 0.0159352954, 0.0165909494, 0.0167906915", \
                        "0.0121833397, 0.0125456654, 0.0132945616, 0.0145476145, 0.0159284553, 0.0165674709, 0.0167650928", \
                        "0.0122530273, 0.0126092253, 0.0133325311, 0.0145504190, 0.0158518035, 0.0164901600, 0.0166807425", \
                        "0.0124777371, 0.0128070771, 0.0134829148, 0.0146066215, 0.0158114111, 0.0163909785, 0.0165819351", \
                        "0.0130628316, 0.0133603312, 0.0139184031, 0.0147971419, 0.0157913574, 0.0162771922, 0.0164609367", \
                        "0.0138922964, 0.0144410006, 0.0148908348, 0.0152736876, 0.0158319585, 0.0161248916, 0.0160990011", \
                        "0.0153324292, 0.0153704270, 0.0154499887, 0.0156826703, 0.0158367929, 0.0160477615, 0.0162389656");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&!C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0056036327, 0.0056633713, 0.0057474337, 0.0059040830, 0.0060654145, 0.0060742255, 0.0040261905", \
                        "0.0055735776, 0.0056156120, 0.0056933823, 0.0058355009, 0.0060381659, 0.0059451674, 0.0039382753", \
                        "0.0055225248, 0.0055643673, 0.0056460087, 0.0057933397, 0.0059370393, 0.0058762086, 0.0039118402", \
                        "0.0054645505, 0.0055121231, 0.0055842780, 0.0057276972, 0.0058714893, 0.0059296265, 0.0040784693", \
                        "0.0053966254, 0.0054328019, 0.0054859314, 0.0055997415, 0.0057840919, 0.0058386511, 0.0042432140", \
                        "0.0052555013, 0.0052748100, 0.0053367564, 0.0054155913, 0.0055654407, 0.0056862091, 0.0046059180", \
                        "0.0052196038, 0.0052292538, 0.0052551794, 0.0053205558, 0.0054410058, 0.0055946227, 0.0053132530");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0132022479, 0.0135962388, 0.0143759541, 0.0156385871, 0.0167349223, 0.0172498800, 0.0174780283", \
                        "0.0132459991, 0.0136325383, 0.0144016405, 0.0155906050, 0.0167403658, 0.0172364027, 0.0174680566", \
                        "0.0133389891, 0.0137139075, 0.0144514969, 0.0155918017, 0.0166599443, 0.0171581072, 0.0173866032", \
                        "0.0136004298, 0.0139418577, 0.0146098443, 0.0156424728, 0.0166056814, 0.0170694451, 0.0172946860", \
                        "0.0142435725, 0.0145282227, 0.0150469866, 0.0157942012, 0.0165524128, 0.0169527287, 0.0171697531", \
                        "0.0157558696, 0.0155168769, 0.0157940340, 0.0160368077, 0.0166141754, 0.0167634034, 0.0170569096", \
                        "0.0161344180, 0.0161586770, 0.0161984974, 0.0164240508, 0.0165086485, 0.0167287424, 0.0169511793");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A&C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0059537151, 0.0059966846, 0.0060839145, 0.0062106415, 0.0064102439, 0.0063509211, 0.0043043713", \
                        "0.0059677676, 0.0060108091, 0.0060949191, 0.0062433328, 0.0064019424, 0.0063452037, 0.0043083427", \
                        "0.0059441492, 0.0059891249, 0.0060743366, 0.0062243483, 0.0064088670, 0.0063114615, 0.0043157310", \
                        "0.0058495339, 0.0058924740, 0.0059796291, 0.0061149989, 0.0062911871, 0.0062955087, 0.0044088134", \
                        "0.0056577441, 0.0056943123, 0.0057521751, 0.0058667703, 0.0060317016, 0.0060816861, 0.0044529447", \
                        "0.0053739333, 0.0054025035, 0.0054631266, 0.0055075991, 0.0056526546, 0.0057665704, 0.0046464604", \
                        "0.0052840424, 0.0052814792, 0.0053081417, 0.0053509231, 0.0054527599, 0.0055903897, 0.0052869634");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0115410875, 0.0118980138, 0.0126255490, 0.0138796534, 0.0152205543, 0.0158732790, 0.0160733667", \
                        "0.0116017484, 0.0119497948, 0.0126693132, 0.0138845591, 0.0152279824, 0.0158462436, 0.0160422046", \
                        "0.0116949517, 0.0120243424, 0.0127042825, 0.0138532481, 0.0150916529, 0.0157042544, 0.0158936416", \
                        "0.0118667003, 0.0121668881, 0.0127786867, 0.0138023970, 0.0148949734, 0.0154455234, 0.0156320883", \
                        "0.0122545326, 0.0124992846, 0.0129965133, 0.0138426816, 0.0146757542, 0.0151378163, 0.0153245995", \
                        "0.0127788754, 0.0129141574, 0.0140378433, 0.0144004146, 0.0150444329, 0.0154343145, 0.0157348761", \
                        "0.0139854685, 0.0140171168, 0.0141580453, 0.0143535367, 0.0145179405, 0.0147270160, 0.0149287154");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&!C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0064148790, 0.0065074083, 0.0065881191, 0.0067042877, 0.0069251604, 0.0068923290, 0.0048941023", \
                        "0.0064866059, 0.0065287653, 0.0066069266, 0.0067460993, 0.0069142722, 0.0068920548, 0.0048969089", \
                        "0.0064815007, 0.0065219331, 0.0066031639, 0.0067444336, 0.0069350293, 0.0068587533, 0.0049040286", \
                        "0.0064104434, 0.0064534622, 0.0065320630, 0.0066686919, 0.0068431415, 0.0068554539, 0.0050087651", \
                        "0.0062456594, 0.0062804081, 0.0063454399, 0.0064606168, 0.0066419062, 0.0066999251, 0.0050965112", \
                        "0.0059713366, 0.0060010359, 0.0060680341, 0.0061163769, 0.0062602373, 0.0063802990, 0.0052786362", \
                        "0.0058613602, 0.0058542099, 0.0058850724, 0.0059332844, 0.0060418849, 0.0061861093, 0.0058982993");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0105371558, 0.0108714398, 0.0115712907, 0.0128461901, 0.0143800218, 0.0151932597, 0.0153775704", \
                        "0.0105792989, 0.0109064219, 0.0115974599, 0.0128330028, 0.0143456040, 0.0151356452, 0.0153086416", \
                        "0.0106400060, 0.0109548206, 0.0116099422, 0.0127910124, 0.0142086425, 0.0149759675, 0.0151446790", \
                        "0.0107650680, 0.0110598048, 0.0116639732, 0.0127355041, 0.0140139962, 0.0147048584, 0.0148614425", \
                        "0.0111084307, 0.0113642211, 0.0118888736, 0.0127841716, 0.0138410808, 0.0144220052, 0.0145768217", \
                        "0.0122965954, 0.0119607535, 0.0123500444, 0.0129308963, 0.0135929659, 0.0140539931, 0.0141591371", \
                        "0.0130973190, 0.0131511973, 0.0132816142, 0.0135469683, 0.0138202627, 0.0140507824, 0.0142209892");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "!A&B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0048218299, 0.0048275483, 0.0049160507, 0.0050680060, 0.0052399190, 0.0051969856, 0.0031152360", \
                        "0.0047648232, 0.0048092091, 0.0048891842, 0.0050419001, 0.0052241764, 0.0051102726, 0.0030583546", \
                        "0.0047218420, 0.0047661163, 0.0048550105, 0.0050094102, 0.0051568606, 0.0050640347, 0.0030485492", \
                        "0.0046339012, 0.0046818336, 0.0047639740, 0.0049103011, 0.0050630081, 0.0050994322, 0.0032037399", \
                        "0.0044871928, 0.0045236074, 0.0045776998, 0.0047019062, 0.0048782057, 0.0049170107, 0.0032937787", \
                        "0.0042816982, 0.0042936231, 0.0043312595, 0.0044172031, 0.0045657432, 0.0046829457, 0.0035974280", \
                        "0.0041353093, 0.0041413189, 0.0041950080, 0.0042469690, 0.0043630244, 0.0045101984, 0.0042293142");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0134534069, 0.0138838255, 0.0147378397, 0.0161053147, 0.0173330295, 0.0178861940, 0.0181162442", \
                        "0.0135372639, 0.0139579668, 0.0147969114, 0.0161020413, 0.0173475894, 0.0178878914, 0.0181089236", \
                        "0.0136896898, 0.0140863347, 0.0148706994, 0.0160953737, 0.0172332200, 0.0177462210, 0.0179674790", \
                        "0.0139773334, 0.0143268272, 0.0150134727, 0.0160760087, 0.0170641887, 0.0175383783, 0.0177566942", \
                        "0.0145049651, 0.0148016324, 0.0153693135, 0.0161118009, 0.0168630437, 0.0172605066, 0.0174733751", \
                        "0.0149505902, 0.0153605513, 0.0156250456, 0.0163589291, 0.0166653421, 0.0171204416, 0.0174319773", \
                        "0.0161750880, 0.0160615206, 0.0165123735, 0.0164615512, 0.0166151694, 0.0168711570, 0.0171112558");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&!B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0062310970, 0.0062714302, 0.0063503030, 0.0064782134, 0.0066707073, 0.0066616158, 0.0046664067", \
                        "0.0062289231, 0.0062691399, 0.0063425746, 0.0064794166, 0.0066525221, 0.0066240689, 0.0046411644", \
                        "0.0062127853, 0.0062521498, 0.0063306827, 0.0064651543, 0.0066495657, 0.0065999015, 0.0046604180", \
                        "0.0061527800, 0.0061951273, 0.0062727016, 0.0064022652, 0.0065842805, 0.0065870617, 0.0047496741", \
                        "0.0060362390, 0.0060599597, 0.0061402167, 0.0062533106, 0.0064342409, 0.0064927200, 0.0048924944", \
                        "0.0057879903, 0.0058350291, 0.0059009735, 0.0059285014, 0.0060886735, 0.0062106656, 0.0050984561", \
                        "0.0057000023, 0.0056824759, 0.0057495774, 0.0057885441, 0.0058955174, 0.0060455203, 0.0057509209");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0114220269, 0.0117508065, 0.0124452251, 0.0137252413, 0.0152131147, 0.0159993429, 0.0161620347", \
                        "0.0114385340, 0.0117647928, 0.0124567290, 0.0136838450, 0.0151894674, 0.0159844481, 0.0161489230", \
                        "0.0114752343, 0.0117906659, 0.0124587586, 0.0136465252, 0.0150783489, 0.0158553006, 0.0160112821", \
                        "0.0116170354, 0.0119121412, 0.0125441809, 0.0136504408, 0.0149743986, 0.0156774856, 0.0158268092", \
                        "0.0120777002, 0.0123448632, 0.0128888446, 0.0138103693, 0.0149057580, 0.0154898063, 0.0156372477", \
                        "0.0137635116, 0.0133256065, 0.0132409047, 0.0138847637, 0.0145472129, 0.0150067210, 0.0151479210", \
                        "0.0143159234, 0.0143783041, 0.0144805224, 0.0147013907, 0.0149578362, 0.0151999167, 0.0153606368");
                }
            }
        }
    }
}
