/* sky130_fd_sc_hd__xor2_1__ss_100C_1v60, written by python -m itty_carry.kitchar from build/kitchar/ss/sky130_fd_sc_hd__xor2_1.json */
library ("sky130_fd_sc_hd__xor2_1__ss_100C_1v60") {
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
    cell ("sky130_fd_sc_hd__xor2_1") {
        area : 8.7584000000;
        cell_leakage_power : 0.0254744800;
        leakage_power () {
            when : "!A&!B";
            value : 0.0220392000;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0288152000;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0289241600;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0221193600;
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
            capacitance : 0.0043306531;
            rise_capacitance : 0.0043302375;
            fall_capacitance : 0.0043310688;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0042896625;
            rise_capacitance : 0.0042645437;
            fall_capacitance : 0.0043147813;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "((A&!B)|(!A&B))";
            max_capacitance : 0.0741677000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1519430000, 0.1666420000, 0.2001430000, 0.2764500000, 0.4504720000, 0.8517460000, 1.7739200000", \
                        "0.1573220000, 0.1721090000, 0.2057780000, 0.2823580000, 0.4569950000, 0.8565090000, 1.7787100000", \
                        "0.1709910000, 0.1858760000, 0.2197360000, 0.2966600000, 0.4718940000, 0.8728240000, 1.7951500000", \
                        "0.2031770000, 0.2180550000, 0.2519980000, 0.3291340000, 0.5048500000, 0.9068040000, 1.8294000000", \
                        "0.2715710000, 0.2864120000, 0.3202500000, 0.3973310000, 0.5732460000, 0.9756250000, 1.8986600000", \
                        "0.4028390000, 0.4216380000, 0.4621490000, 0.5460560000, 0.7225590000, 1.1252800000, 2.0488600000", \
                        "0.6265400000, 0.6548740000, 0.7135420000, 0.8292980000, 1.0485300000, 1.4662300000, 2.3910900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1152780000, 0.1349070000, 0.1798450000, 0.2826550000, 0.5181990000, 1.0588500000, 2.3012800000", \
                        "0.1152810000, 0.1349080000, 0.1798490000, 0.2826680000, 0.5182040000, 1.0587970000, 2.3012620000", \
                        "0.1153000000, 0.1349330000, 0.1798540000, 0.2826760000, 0.5182150000, 1.0587870000, 2.3012660000", \
                        "0.1154160000, 0.1350130000, 0.1798950000, 0.2826840000, 0.5182630000, 1.0588530000, 2.3012900000", \
                        "0.1192200000, 0.1380260000, 0.1811170000, 0.2828440000, 0.5182940000, 1.0588450000, 2.3012800000", \
                        "0.1537600000, 0.1717850000, 0.2116230000, 0.3022400000, 0.5233300000, 1.0588000000, 2.3012800000", \
                        "0.2380700000, 0.2601000000, 0.3066600000, 0.4029700000, 0.6023500000, 1.0860000000, 2.3012800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.2082250000, 0.2149830000, 0.2285350000, 0.2541500000, 0.3016740000, 0.3973700000, 0.7217180000", \
                        "0.2128490000, 0.2196130000, 0.2331970000, 0.2588990000, 0.3069550000, 0.4008150000, 0.7258400000", \
                        "0.2256380000, 0.2324060000, 0.2460090000, 0.2717530000, 0.3199700000, 0.4150740000, 0.7376770000", \
                        "0.2555440000, 0.2623240000, 0.2759180000, 0.3017200000, 0.3501010000, 0.4457000000, 0.7619890000", \
                        "0.3207470000, 0.3275070000, 0.3411640000, 0.3671170000, 0.4157040000, 0.5114170000, 0.8166010000", \
                        "0.4527500000, 0.4600040000, 0.4747490000, 0.5026420000, 0.5533710000, 0.6504740000, 0.9420160000", \
                        "0.6797480000, 0.6885270000, 0.7059790000, 0.7382580000, 0.7951020000, 0.8985410000, 1.2285400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0511577000, 0.0588794000, 0.0766236000, 0.1173974000, 0.2113080000, 0.4278160000, 0.9257850000", \
                        "0.0511099000, 0.0588496000, 0.0766055000, 0.1173650000, 0.2113320000, 0.4279180000, 0.9258330000", \
                        "0.0508550000, 0.0586630000, 0.0765520000, 0.1173980000, 0.2113550000, 0.4277670000, 0.9258610000", \
                        "0.0536260000, 0.0609520000, 0.0777590000, 0.1174580000, 0.2114780000, 0.4279100000, 0.9258470000", \
                        "0.0706610000, 0.0780690000, 0.0940410000, 0.1298210000, 0.2163250000, 0.4279130000, 0.9258020000", \
                        "0.1100830000, 0.1181280000, 0.1376080000, 0.1758540000, 0.2571880000, 0.4463270000, 0.9263600000", \
                        "0.1875900000, 0.1999600000, 0.2261600000, 0.2760200000, 0.3704200000, 0.5567100000, 0.9799300000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1579050000, 0.1721080000, 0.2042910000, 0.2776890000, 0.4478320000, 0.8453810000, 1.7643500000", \
                        "0.1634920000, 0.1778040000, 0.2102450000, 0.2840780000, 0.4543790000, 0.8503080000, 1.7694100000", \
                        "0.1739300000, 0.1884030000, 0.2212970000, 0.2961120000, 0.4676740000, 0.8643310000, 1.7831700000", \
                        "0.1959090000, 0.2106820000, 0.2443190000, 0.3205100000, 0.4940450000, 0.8925670000, 1.8115500000", \
                        "0.2422440000, 0.2574840000, 0.2915750000, 0.3689930000, 0.5458220000, 0.9496160000, 1.8738800000", \
                        "0.3624110000, 0.3830630000, 0.4266610000, 0.5149000000, 0.6934680000, 1.0973100000, 2.0225300000", \
                        "0.5604260000, 0.5933590000, 0.6597620000, 0.7851420000, 1.0133300000, 1.4364600000, 2.3626900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1151240000, 0.1348080000, 0.1798090000, 0.2826580000, 0.5181770000, 1.0587930000, 2.3012860000", \
                        "0.1151280000, 0.1348120000, 0.1798180000, 0.2826610000, 0.5181880000, 1.0588550000, 2.3012940000", \
                        "0.1151180000, 0.1348140000, 0.1798280000, 0.2826670000, 0.5181850000, 1.0588560000, 2.3012970000", \
                        "0.1150720000, 0.1348160000, 0.1798300000, 0.2827060000, 0.5182620000, 1.0588110000, 2.3012830000", \
                        "0.1112930000, 0.1312100000, 0.1772370000, 0.2821520000, 0.5182240000, 1.0588270000, 2.3012900000", \
                        "0.1370480000, 0.1558590000, 0.1962930000, 0.2846780000, 0.5117710000, 1.0577400000, 2.3012900000", \
                        "0.2221700000, 0.2447400000, 0.2924900000, 0.3891700000, 0.5875700000, 1.0654800000, 2.2965100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1927310000, 0.1994720000, 0.2129330000, 0.2383750000, 0.2857750000, 0.3810110000, 0.7158370000", \
                        "0.1948910000, 0.2016530000, 0.2151650000, 0.2406640000, 0.2885150000, 0.3815170000, 0.7198260000", \
                        "0.2043750000, 0.2111260000, 0.2246450000, 0.2502140000, 0.2981690000, 0.3929790000, 0.7314940000", \
                        "0.2326190000, 0.2393140000, 0.2528110000, 0.2784070000, 0.3265430000, 0.4218940000, 0.7590340000", \
                        "0.3032580000, 0.3098700000, 0.3234610000, 0.3492520000, 0.3976950000, 0.4932790000, 0.8221920000", \
                        "0.4478730000, 0.4551780000, 0.4698720000, 0.4974520000, 0.5485440000, 0.6460140000, 0.9681450000", \
                        "0.6810730000, 0.6906420000, 0.7089000000, 0.7413440000, 0.7971050000, 0.8990790000, 1.3069600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0514242000, 0.0590902000, 0.0767460000, 0.1174324000, 0.2113550000, 0.4278550000, 0.9258420000", \
                        "0.0512962000, 0.0589911000, 0.0766878000, 0.1174289000, 0.2113820000, 0.4279220000, 0.9258520000", \
                        "0.0505140000, 0.0585270000, 0.0765040000, 0.1174010000, 0.2114030000, 0.4279120000, 0.9258400000", \
                        "0.0558740000, 0.0624930000, 0.0785120000, 0.1175260000, 0.2115090000, 0.4278480000, 0.9258630000", \
                        "0.0832450000, 0.0908390000, 0.1066060000, 0.1378170000, 0.2183600000, 0.4279110000, 0.9258540000", \
                        "0.1339780000, 0.1444290000, 0.1663830000, 0.2080760000, 0.2840760000, 0.4556500000, 0.9258500000", \
                        "0.2251300000, 0.2420700000, 0.2762700000, 0.3382500000, 0.4444700000, 0.6261600000, 1.0063900000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0063530101, 0.0063946694, 0.0066040999, 0.0065964278, 0.0064871163, 0.0060718135, 0.0044795115", \
                        "0.0061726396, 0.0062426148, 0.0063131427, 0.0065023183, 0.0064029479, 0.0058484414, 0.0042219619", \
                        "0.0061720371, 0.0062848190, 0.0064403212, 0.0063854026, 0.0063143134, 0.0056241209, 0.0040231489", \
                        "0.0058166528, 0.0060463661, 0.0060324642, 0.0061339299, 0.0060934636, 0.0055736168, 0.0040068080", \
                        "0.0056749344, 0.0056990754, 0.0057996093, 0.0059134690, 0.0059177120, 0.0055224971, 0.0040418091", \
                        "0.0055716721, 0.0055498905, 0.0056723124, 0.0057348012, 0.0059475757, 0.0056204460, 0.0045088729", \
                        "0.0057923609, 0.0057894454, 0.0058763344, 0.0059729075, 0.0060764885, 0.0061926725, 0.0054272360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0172665425, 0.0174171742, 0.0172544345, 0.0177316319, 0.0177671060, 0.0176833597, 0.0176541958", \
                        "0.0171261909, 0.0177384758, 0.0172072656, 0.0175451101, 0.0176434824, 0.0177019162, 0.0175439351", \
                        "0.0179444390, 0.0162360167, 0.0162005785, 0.0173714877, 0.0174292426, 0.0174712561, 0.0174517135", \
                        "0.0179115167, 0.0175898868, 0.0171370441, 0.0172810612, 0.0173151205, 0.0173459670, 0.0172989598", \
                        "0.0168309363, 0.0168398167, 0.0169767401, 0.0171568211, 0.0172455623, 0.0172702893, 0.0172565156", \
                        "0.0166579969, 0.0167791187, 0.0168760978, 0.0171073788, 0.0170956182, 0.0173695918, 0.0171957982", \
                        "0.0165606976, 0.0167336810, 0.0167265587, 0.0168863185, 0.0171484490, 0.0172476397, 0.0173881462");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0143712541, 0.0143737156, 0.0143650733, 0.0143765402, 0.0141471907, 0.0134324722, 0.0117524186", \
                        "0.0142933171, 0.0143028952, 0.0143371891, 0.0142738450, 0.0141352005, 0.0134956607, 0.0118836953", \
                        "0.0141795669, 0.0141707812, 0.0141343673, 0.0142175261, 0.0140486470, 0.0134377478, 0.0118001667", \
                        "0.0142044100, 0.0140133142, 0.0141443871, 0.0141412126, 0.0139829524, 0.0133788440, 0.0117698110", \
                        "0.0140424618, 0.0140597712, 0.0140804480, 0.0140970751, 0.0139960191, 0.0134711520, 0.0119141987", \
                        "0.0139583619, 0.0140870435, 0.0139977863, 0.0141458332, 0.0139496984, 0.0137365028, 0.0120375227", \
                        "0.0139692289, 0.0140633049, 0.0140051292, 0.0140433652, 0.0141321643, 0.0138562080, 0.0127630116");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0004695593, -0.0004252254, -0.0001699313, -0.0002755863, -0.0002402708, -0.0000250287, 0.0001017576", \
                        "-0.0006351980, -0.0004229531, -0.0006806415, -0.0004621133, -0.0003020596, -0.0002899157, -0.0001966106", \
                        "-0.0006456903, -0.0009913078, -0.0000333280, -0.0005651249, -0.0004966922, -0.0003926364, -0.0002804802", \
                        "-0.0009456987, -0.0007215772, -0.0007730115, -0.0006808760, -0.0005833314, -0.0004632766, -0.0003580293", \
                        "-0.0009901383, -0.0009744141, -0.0008968055, -0.0008178072, -0.0006773142, -0.0005359968, -0.0004070796", \
                        "-0.0010565412, -0.0010698714, -0.0009871689, -0.0009567814, -0.0007204716, -0.0006935621, -0.0003642135", \
                        "-0.0009574091, -0.0009747799, -0.0009303533, -0.0008849471, -0.0008310865, -0.0006519526, -0.0005411134");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0069405214, 0.0068864221, 0.0073051479, 0.0065513294, 0.0060764229, 0.0052001758, 0.0033809881", \
                        "0.0068340119, 0.0068341352, 0.0068425141, 0.0065160572, 0.0060017687, 0.0051504022, 0.0032110076", \
                        "0.0065952970, 0.0066120520, 0.0067155252, 0.0063621090, 0.0059493851, 0.0048972972, 0.0030735365", \
                        "0.0059308796, 0.0061009855, 0.0060153424, 0.0059441921, 0.0056792545, 0.0048516224, 0.0030341495", \
                        "0.0054687342, 0.0054805592, 0.0055421128, 0.0055745877, 0.0053736490, 0.0047582603, 0.0030459255", \
                        "0.0051794678, 0.0051488163, 0.0052551551, 0.0052637122, 0.0053841247, 0.0049244626, 0.0036216023", \
                        "0.0052703162, 0.0052530676, 0.0053470217, 0.0054418264, 0.0055375536, 0.0055932164, 0.0047119529");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0166599134, 0.0167348813, 0.0166096775, 0.0169115519, 0.0168562815, 0.0166346486, 0.0165470208", \
                        "0.0162646534, 0.0169731083, 0.0165320235, 0.0166833231, 0.0166796382, 0.0165355753, 0.0164736112", \
                        "0.0159857735, 0.0160568632, 0.0168910494, 0.0164598662, 0.0164034744, 0.0163170364, 0.0162372394", \
                        "0.0165675832, 0.0152835975, 0.0162252901, 0.0162862717, 0.0162653325, 0.0161889142, 0.0160752285", \
                        "0.0159292171, 0.0159812234, 0.0160615100, 0.0161546113, 0.0162023302, 0.0161652262, 0.0160979183", \
                        "0.0158011982, 0.0158720892, 0.0159900509, 0.0162019457, 0.0161444211, 0.0164085726, 0.0161576723", \
                        "0.0161121359, 0.0162099877, 0.0162003038, 0.0163178491, 0.0165769295, 0.0166363518, 0.0167426925");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0119078395, 0.0119397426, 0.0119892876, 0.0120119851, 0.0118931025, 0.0112035394, 0.0095495090", \
                        "0.0117878244, 0.0118432157, 0.0119476215, 0.0119481442, 0.0118621284, 0.0113205707, 0.0097239683", \
                        "0.0115696816, 0.0116292412, 0.0116667948, 0.0118376232, 0.0117676097, 0.0112376161, 0.0096448992", \
                        "0.0115178054, 0.0113912506, 0.0115650432, 0.0116589232, 0.0116288339, 0.0111402716, 0.0095990547", \
                        "0.0113386335, 0.0113723427, 0.0114233732, 0.0115053460, 0.0115233123, 0.0111440041, 0.0096973633", \
                        "0.0112420444, 0.0113283487, 0.0113065336, 0.0114465196, 0.0113814527, 0.0112485218, 0.0097471307", \
                        "0.0112182951, 0.0112755889, 0.0112724986, 0.0113330757, 0.0114430128, 0.0112813977, 0.0102943175");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0006896945, 0.0007094343, 0.0010176673, 0.0008092207, 0.0008596051, 0.0010439189, 0.0011517632", \
                        "0.0004613041, 0.0004219922, 0.0005552490, 0.0007230250, 0.0008051934, 0.0008829947, 0.0009694402", \
                        "0.0005142360, 0.0005588193, 0.0006551516, 0.0006399290, 0.0007339329, 0.0008213156, 0.0009341304", \
                        "0.0002403646, 0.0004543353, 0.0004247373, 0.0005278044, 0.0006553981, 0.0007735735, 0.0008911476", \
                        "0.0001757265, 0.0002083809, 0.0002801488, 0.0003924964, 0.0005447983, 0.0007119915, 0.0008578099", \
                        "0.0001738044, 0.0001434973, 0.0002278254, 0.0002602544, 0.0005021875, 0.0005514090, 0.0009035661", \
                        "0.0004733215, 0.0004389080, 0.0004592412, 0.0004638064, 0.0004796044, 0.0006347694, 0.0007408065");
                }
            }
        }
    }
}
