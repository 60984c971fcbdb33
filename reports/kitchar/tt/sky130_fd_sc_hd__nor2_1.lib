/* sky130_fd_sc_hd__nor2_1__tt_025C_1v80, written by python -m itty_carry.kitchar from build/kitchar/tt/sky130_fd_sc_hd__nor2_1.json */
library ("sky130_fd_sc_hd__nor2_1__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__nor2_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0067073040;
        leakage_power () {
            when : "!A&!B";
            value : 0.0068882220;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0059477040;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0080461620;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0059471280;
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
            capacitance : 0.0024478306;
            rise_capacitance : 0.0024407944;
            fall_capacitance : 0.0024548667;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024993944;
            rise_capacitance : 0.0024987056;
            fall_capacitance : 0.0025000833;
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
                    values("0.0639054000, 0.0743958000, 0.0979599000, 0.1509470000, 0.2709810000, 0.5473350000, 1.1816700000", \
                        "0.0685544000, 0.0789813000, 0.1026200000, 0.1560090000, 0.2768730000, 0.5527200000, 1.1873500000", \
                        "0.0810192000, 0.0912803000, 0.1146660000, 0.1679630000, 0.2892820000, 0.5655810000, 1.2005600000", \
                        "0.1083730000, 0.1186420000, 0.1418110000, 0.1946900000, 0.3158070000, 0.5930830000, 1.2286400000", \
                        "0.1569920000, 0.1707960000, 0.1992220000, 0.2557550000, 0.3766130000, 0.6536560000, 1.2895300000", \
                        "0.2376910000, 0.2588860000, 0.3002950000, 0.3764850000, 0.5155770000, 0.7942270000, 1.4302100000", \
                        "0.3738060000, 0.4066140000, 0.4710310000, 0.5864930000, 0.7805630000, 1.1125500000, 1.7556900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0517923000, 0.0653565000, 0.0965243000, 0.1681360000, 0.3327000000, 0.7112630000, 1.5818240000", \
                        "0.0518070000, 0.0653665000, 0.0965350000, 0.1681420000, 0.3327020000, 0.7111830000, 1.5818360000", \
                        "0.0518750000, 0.0653820000, 0.0965510000, 0.1681540000, 0.3327580000, 0.7112190000, 1.5818360000", \
                        "0.0557670000, 0.0681780000, 0.0974580000, 0.1682410000, 0.3327180000, 0.7111650000, 1.5818130000", \
                        "0.0753810000, 0.0877920000, 0.1131750000, 0.1763860000, 0.3334820000, 0.7112400000, 1.5818390000", \
                        "0.1182180000, 0.1315510000, 0.1611030000, 0.2223670000, 0.3604100000, 0.7150200000, 1.5818300000", \
                        "0.1975000000, 0.2158400000, 0.2538600000, 0.3281700000, 0.4734000000, 0.7857500000, 1.5929600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0181041000, 0.0205349000, 0.0258418000, 0.0373944000, 0.0630777000, 0.1221630000, 0.2570700000", \
                        "0.0230218000, 0.0253871000, 0.0306547000, 0.0422636000, 0.0679867000, 0.1266260000, 0.2615410000", \
                        "0.0332150000, 0.0361815000, 0.0421158000, 0.0536847000, 0.0795216000, 0.1380550000, 0.2729420000", \
                        "0.0464732000, 0.0512656000, 0.0603290000, 0.0772867000, 0.1062080000, 0.1648870000, 0.2997260000", \
                        "0.0602462000, 0.0676349000, 0.0825117000, 0.1091480000, 0.1541200000, 0.2265180000, 0.3611520000", \
                        "0.0668275000, 0.0779556000, 0.1010750000, 0.1436190000, 0.2154220000, 0.3285800000, 0.5023460000", \
                        "0.0391482000, 0.0574565000, 0.0941666000, 0.1614270000, 0.2756180000, 0.4554640000, 0.7280290000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0132858000, 0.0161093000, 0.0224949000, 0.0370014000, 0.0705607000, 0.1476221000, 0.3247900000", \
                        "0.0133625000, 0.0160405000, 0.0223254000, 0.0370393000, 0.0706769000, 0.1478381000, 0.3247320000", \
                        "0.0186430000, 0.0207465000, 0.0257912000, 0.0382213000, 0.0704510000, 0.1476560000, 0.3247860000", \
                        "0.0303160000, 0.0332790000, 0.0401700000, 0.0520130000, 0.0779160000, 0.1486220000, 0.3245750000", \
                        "0.0510050000, 0.0557490000, 0.0662530000, 0.0836840000, 0.1141980000, 0.1692520000, 0.3267730000", \
                        "0.0870580000, 0.0952260000, 0.1106230000, 0.1383840000, 0.1830970000, 0.2545020000, 0.3805990000", \
                        "0.1504000000, 0.1638400000, 0.1897100000, 0.2339800000, 0.3042700000, 0.4126700000, 0.5804000000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0511667000, 0.0619057000, 0.0858166000, 0.1391710000, 0.2594290000, 0.5357470000, 1.1701700000", \
                        "0.0543415000, 0.0649731000, 0.0889448000, 0.1427290000, 0.2639070000, 0.5395270000, 1.1743000000", \
                        "0.0655973000, 0.0759338000, 0.0995361000, 0.1531710000, 0.2748550000, 0.5516550000, 1.1868700000", \
                        "0.0943493000, 0.1050510000, 0.1279830000, 0.1809280000, 0.3022280000, 0.5797870000, 1.2156900000", \
                        "0.1433700000, 0.1597910000, 0.1918110000, 0.2490630000, 0.3691910000, 0.6460480000, 1.2821300000", \
                        "0.2233200000, 0.2483020000, 0.2969510000, 0.3836980000, 0.5280550000, 0.8030950000, 1.4376500000", \
                        "0.3632630000, 0.3992770000, 0.4708680000, 0.6016190000, 0.8208430000, 1.1689600000, 1.8021700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0517552000, 0.0653421000, 0.0965266000, 0.1681276000, 0.3327260000, 0.7111920000, 1.5818170000", \
                        "0.0517158000, 0.0653267000, 0.0965313000, 0.1681260000, 0.3327380000, 0.7112450000, 1.5817970000", \
                        "0.0513870000, 0.0651990000, 0.0965340000, 0.1681520000, 0.3327310000, 0.7111780000, 1.5818070000", \
                        "0.0608100000, 0.0715680000, 0.0988000000, 0.1681780000, 0.3327440000, 0.7112560000, 1.5818210000", \
                        "0.0889200000, 0.1019440000, 0.1263450000, 0.1820600000, 0.3336350000, 0.7112520000, 1.5818190000", \
                        "0.1352600000, 0.1536430000, 0.1887590000, 0.2522120000, 0.3754120000, 0.7150200000, 1.5818200000", \
                        "0.2088200000, 0.2362500000, 0.2894900000, 0.3834400000, 0.5393200000, 0.8225500000, 1.5938400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0153402000, 0.0175731000, 0.0225416000, 0.0336583000, 0.0590052000, 0.1176820000, 0.2523520000", \
                        "0.0200979000, 0.0223699000, 0.0274239000, 0.0386846000, 0.0640479000, 0.1225110000, 0.2571500000", \
                        "0.0277152000, 0.0312911000, 0.0380622000, 0.0500831000, 0.0756580000, 0.1338990000, 0.2686200000", \
                        "0.0362131000, 0.0418842000, 0.0527646000, 0.0716200000, 0.1022220000, 0.1607490000, 0.2953790000", \
                        "0.0421171000, 0.0512407000, 0.0687118000, 0.0987648000, 0.1471670000, 0.2219410000, 0.3567650000", \
                        "0.0349256000, 0.0496663000, 0.0775373000, 0.1258320000, 0.2030830000, 0.3207710000, 0.4973480000", \
                        "-0.0139513000, 0.0094762900, 0.0540726000, 0.1311190000, 0.2545080000, 0.4417580000, 0.7195790000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0094744000, 0.0122114000, 0.0185414000, 0.0331275000, 0.0667461000, 0.1439752000, 0.3208570000", \
                        "0.0103303000, 0.0127221000, 0.0186409000, 0.0332077000, 0.0666842000, 0.1442006000, 0.3207550000", \
                        "0.0163201000, 0.0186984000, 0.0232790000, 0.0353147000, 0.0669850000, 0.1439670000, 0.3209040000", \
                        "0.0275700000, 0.0311360000, 0.0378130000, 0.0504340000, 0.0747840000, 0.1450060000, 0.3208860000", \
                        "0.0487210000, 0.0536730000, 0.0635780000, 0.0820440000, 0.1120440000, 0.1670100000, 0.3229810000", \
                        "0.0852330000, 0.0939140000, 0.1093610000, 0.1368280000, 0.1814420000, 0.2528300000, 0.3782860000", \
                        "0.1524700000, 0.1657700000, 0.1911900000, 0.2342400000, 0.3036200000, 0.4112300000, 0.5785700000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0101986404, 0.0102582817, 0.0103409977, 0.0106223878, 0.0101278009, 0.0093106904, 0.0072170912", \
                        "0.0100024126, 0.0100513279, 0.0101672150, 0.0102117909, 0.0101132086, 0.0092840296, 0.0072125372", \
                        "0.0098202268, 0.0099546787, 0.0098816978, 0.0098887722, 0.0098396058, 0.0091253885, 0.0070874714", \
                        "0.0097242015, 0.0098355901, 0.0097788867, 0.0097935079, 0.0097580722, 0.0091649875, 0.0072136663", \
                        "0.0096784292, 0.0096862538, 0.0097624718, 0.0097868520, 0.0096963708, 0.0091176887, 0.0072679493", \
                        "0.0097537993, 0.0097235783, 0.0097605626, 0.0097488051, 0.0097684197, 0.0092815261, 0.0076986786", \
                        "0.0103859640, 0.0102932236, 0.0102150087, 0.0100881578, 0.0099964762, 0.0097851515, 0.0084705664");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0008604554, 0.0008852038, 0.0008363117, 0.0006558472, 0.0009518877, 0.0010381751, 0.0010634292", \
                        "0.0006734229, 0.0007395818, 0.0006558009, 0.0008851386, 0.0008518925, 0.0008794954, 0.0009379172", \
                        "0.0005647177, 0.0005154418, 0.0006865231, 0.0009323282, 0.0007738110, 0.0008142030, 0.0008800427", \
                        "0.0003589538, 0.0003185998, 0.0004910385, 0.0006043964, 0.0006826147, 0.0007669846, 0.0008497859", \
                        "0.0002775902, 0.0002187844, 0.0002772298, 0.0004291104, 0.0005776394, 0.0007018336, 0.0008090454", \
                        "0.0004885937, 0.0005396909, 0.0004643474, 0.0005062742, 0.0005162024, 0.0006911135, 0.0007283813", \
                        "0.0016602364, 0.0016286494, 0.0014836638, 0.0013078782, 0.0010916316, 0.0009301010, 0.0009227079");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0079869620, 0.0080757769, 0.0082015681, 0.0085301677, 0.0080459940, 0.0072478469, 0.0051728218", \
                        "0.0077392913, 0.0078149371, 0.0079898659, 0.0078995300, 0.0079417282, 0.0072398718, 0.0051763507", \
                        "0.0075350352, 0.0076643912, 0.0076517265, 0.0077133184, 0.0077607533, 0.0070449727, 0.0050437069", \
                        "0.0074649083, 0.0075584734, 0.0075301648, 0.0075772115, 0.0075711098, 0.0069967442, 0.0051007428", \
                        "0.0075997702, 0.0075962945, 0.0076050826, 0.0075989111, 0.0075082696, 0.0069630995, 0.0051612037", \
                        "0.0080763697, 0.0080268859, 0.0079969452, 0.0078666153, 0.0077551958, 0.0071755681, 0.0055231761", \
                        "0.0094174011, 0.0093017468, 0.0091448924, 0.0088801691, 0.0085617352, 0.0080540960, 0.0064571326");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0002724441, -0.0002126092, -0.0001759327, -0.0003699493, -0.0000132078, 0.0000004738, -0.0000048597", \
                        "-0.0004391055, -0.0003296623, -0.0002697416, 0.0000588493, -0.0000474678, 0.0000295643, 0.0000643586", \
                        "-0.0006542528, -0.0006314681, -0.0003879074, -0.0000867356, -0.0000716603, 0.0000099676, 0.0000559850", \
                        "-0.0009203313, -0.0008994028, -0.0006709122, -0.0003735815, -0.0002176967, -0.0000371968, 0.0000535340", \
                        "-0.0009854365, -0.0009256642, -0.0009336014, -0.0007261435, -0.0004361973, -0.0001933748, -0.0000207188", \
                        "-0.0006668497, -0.0006857658, -0.0007370557, -0.0007201658, -0.0006258455, -0.0003339892, -0.0001721415", \
                        "0.0007599209, 0.0006369444, 0.0003988542, 0.0001150233, -0.0001471301, -0.0002547850, -0.0001417185");
                }
            }
        }
    }
}
