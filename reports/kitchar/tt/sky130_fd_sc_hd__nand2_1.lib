/* sky130_fd_sc_hd__nand2_1__tt_025C_1v80, written by python -m itty_carry.kitchar from build/kitchar/tt/sky130_fd_sc_hd__nand2_1.json */
library ("sky130_fd_sc_hd__nand2_1__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0067823640;
        leakage_power () {
            when : "!A&!B";
            value : 0.0033341760;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0034450020;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0084566340;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0118936440;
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
            capacitance : 0.0024830694;
            rise_capacitance : 0.0024828722;
            fall_capacitance : 0.0024832667;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024110944;
            rise_capacitance : 0.0024246500;
            fall_capacitance : 0.0023975389;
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
                    values("0.0287862000, 0.0341217000, 0.0458603000, 0.0717700000, 0.1301760000, 0.2646650000, 0.5733650000", \
                        "0.0337957000, 0.0390932000, 0.0509357000, 0.0772284000, 0.1360280000, 0.2701140000, 0.5784570000", \
                        "0.0471471000, 0.0522174000, 0.0638331000, 0.0901669000, 0.1494390000, 0.2839290000, 0.5928630000", \
                        "0.0730409000, 0.0806152000, 0.0950866000, 0.1216360000, 0.1808140000, 0.3159590000, 0.6253710000", \
                        "0.1151440000, 0.1274210000, 0.1502890000, 0.1901670000, 0.2550850000, 0.3899410000, 0.6995650000", \
                        "0.1850270000, 0.2043180000, 0.2410780000, 0.3049400000, 0.4066800000, 0.5626230000, 0.8714360000", \
                        "0.3077910000, 0.3367530000, 0.3932260000, 0.4938160000, 0.6569340000, 0.9040550000, 1.2710300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0239408000, 0.0307614000, 0.0464720000, 0.0825876000, 0.1657454000, 0.3569030000, 0.7966230000", \
                        "0.0239428000, 0.0307668000, 0.0464827000, 0.0826281000, 0.1657760000, 0.3569240000, 0.7966790000", \
                        "0.0263591000, 0.0321000000, 0.0466090000, 0.0826490000, 0.1658070000, 0.3570410000, 0.7966720000", \
                        "0.0408980000, 0.0458000000, 0.0563360000, 0.0861870000, 0.1659380000, 0.3569940000, 0.7966900000", \
                        "0.0674240000, 0.0754060000, 0.0898000000, 0.1155770000, 0.1786130000, 0.3570970000, 0.7966940000", \
                        "0.1112910000, 0.1238650000, 0.1468130000, 0.1862780000, 0.2512290000, 0.3915560000, 0.7972800000", \
                        "0.1827800000, 0.2025900000, 0.2405800000, 0.3058900000, 0.4071600000, 0.5630600000, 0.8825900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0223624000, 0.0260655000, 0.0343364000, 0.0529022000, 0.0951722000, 0.1927370000, 0.4172780000", \
                        "0.0262919000, 0.0300592000, 0.0384741000, 0.0572717000, 0.0996897000, 0.1969040000, 0.4216170000", \
                        "0.0351078000, 0.0396845000, 0.0485510000, 0.0674822000, 0.1102370000, 0.2075650000, 0.4320800000", \
                        "0.0461172000, 0.0531762000, 0.0667731000, 0.0909948000, 0.1345850000, 0.2323180000, 0.4568800000", \
                        "0.0559382000, 0.0670299000, 0.0880178000, 0.1253660000, 0.1870500000, 0.2893270000, 0.5137090000", \
                        "0.0550371000, 0.0720411000, 0.1050690000, 0.1629620000, 0.2581370000, 0.4071780000, 0.6456780000", \
                        "0.0186664000, 0.0444061000, 0.0946457000, 0.1840040000, 0.3316840000, 0.5621750000, 0.9136930000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0172437000, 0.0219070000, 0.0326475000, 0.0573132000, 0.1140801000, 0.2444060000, 0.5444000000", \
                        "0.0172568000, 0.0218986000, 0.0326544000, 0.0572908000, 0.1141361000, 0.2444700000, 0.5444160000", \
                        "0.0225696000, 0.0259565000, 0.0348257000, 0.0575920000, 0.1140870000, 0.2447010000, 0.5443940000", \
                        "0.0347430000, 0.0395560000, 0.0494550000, 0.0681390000, 0.1167900000, 0.2446860000, 0.5442970000", \
                        "0.0581430000, 0.0645970000, 0.0779950000, 0.1025320000, 0.1464800000, 0.2534630000, 0.5443920000", \
                        "0.0959600000, 0.1069290000, 0.1273980000, 0.1631700000, 0.2235270000, 0.3266670000, 0.5681000000", \
                        "0.1641800000, 0.1807400000, 0.2122100000, 0.2680600000, 0.3588000000, 0.5029600000, 0.7425700000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0377597000, 0.0428148000, 0.0541933000, 0.0798361000, 0.1379080000, 0.2725650000, 0.5811710000", \
                        "0.0430735000, 0.0481839000, 0.0596897000, 0.0855553000, 0.1440480000, 0.2780480000, 0.5860050000", \
                        "0.0563986000, 0.0614944000, 0.0730205000, 0.0990265000, 0.1578710000, 0.2919340000, 0.6007560000", \
                        "0.0867547000, 0.0928529000, 0.1051030000, 0.1309240000, 0.1898530000, 0.3244930000, 0.6335050000", \
                        "0.1377560000, 0.1474900000, 0.1668610000, 0.2024100000, 0.2645490000, 0.3991120000, 0.7081840000", \
                        "0.2228200000, 0.2377850000, 0.2688300000, 0.3256440000, 0.4208190000, 0.5723270000, 0.8807100000", \
                        "0.3662300000, 0.3900020000, 0.4380400000, 0.5279550000, 0.6804960000, 0.9192950000, 1.2808400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0316456000, 0.0385035000, 0.0542712000, 0.0905199000, 0.1737857000, 0.3652990000, 0.8051670000", \
                        "0.0316500000, 0.0385095000, 0.0542922000, 0.0905366000, 0.1738290000, 0.3652860000, 0.8051630000", \
                        "0.0322370000, 0.0388050000, 0.0542810000, 0.0905180000, 0.1738700000, 0.3651430000, 0.8051630000", \
                        "0.0434700000, 0.0484640000, 0.0609480000, 0.0927750000, 0.1738910000, 0.3652230000, 0.8051260000", \
                        "0.0718480000, 0.0787940000, 0.0923960000, 0.1183450000, 0.1848720000, 0.3652220000, 0.8051440000", \
                        "0.1179360000, 0.1292140000, 0.1510480000, 0.1892660000, 0.2537910000, 0.3972380000, 0.8056700000", \
                        "0.1916200000, 0.2104600000, 0.2470500000, 0.3104000000, 0.4102700000, 0.5658300000, 0.8885800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0263042000, 0.0299402000, 0.0381211000, 0.0566323000, 0.0988817000, 0.1963110000, 0.4207950000", \
                        "0.0303496000, 0.0340577000, 0.0423773000, 0.0611014000, 0.1033610000, 0.2012210000, 0.4249540000", \
                        "0.0384171000, 0.0425637000, 0.0512028000, 0.0701181000, 0.1128550000, 0.2106890000, 0.4352620000", \
                        "0.0505646000, 0.0562040000, 0.0676135000, 0.0896822000, 0.1335160000, 0.2315170000, 0.4561290000", \
                        "0.0638325000, 0.0727375000, 0.0901036000, 0.1218340000, 0.1767380000, 0.2792350000, 0.5044400000", \
                        "0.0677888000, 0.0822997000, 0.1109020000, 0.1611180000, 0.2435660000, 0.3765980000, 0.6145860000", \
                        "0.0361194000, 0.0602670000, 0.1065340000, 0.1879560000, 0.3196380000, 0.5222120000, 0.8362080000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0172480000, 0.0219033000, 0.0326510000, 0.0573260000, 0.1140986000, 0.2446000000, 0.5443520000", \
                        "0.0172751000, 0.0219410000, 0.0326738000, 0.0573379000, 0.1140748000, 0.2446730000, 0.5444110000", \
                        "0.0198148000, 0.0238874000, 0.0338040000, 0.0575340000, 0.1142030000, 0.2447250000, 0.5443460000", \
                        "0.0291400000, 0.0333940000, 0.0427940000, 0.0635000000, 0.1158370000, 0.2447050000, 0.5442760000", \
                        "0.0488020000, 0.0542290000, 0.0656080000, 0.0881100000, 0.1338900000, 0.2503110000, 0.5443990000", \
                        "0.0849220000, 0.0927790000, 0.1079250000, 0.1367230000, 0.1896940000, 0.2966170000, 0.5595380000", \
                        "0.1526400000, 0.1632900000, 0.1856700000, 0.2272700000, 0.2995800000, 0.4257000000, 0.6720800000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0077223643, 0.0078479026, 0.0079394352, 0.0076754127, 0.0085349926, 0.0075336718, 0.0056373181", \
                        "0.0074224447, 0.0075612445, 0.0076479709, 0.0081747878, 0.0083168075, 0.0075504496, 0.0057069169", \
                        "0.0071227747, 0.0073429703, 0.0075168960, 0.0075457670, 0.0076616530, 0.0072028339, 0.0053987454", \
                        "0.0070443548, 0.0071609227, 0.0072680839, 0.0074082094, 0.0075881949, 0.0072565050, 0.0055906015", \
                        "0.0071813104, 0.0072441648, 0.0072537408, 0.0072419226, 0.0073158906, 0.0071781434, 0.0057541205", \
                        "0.0077443870, 0.0076733152, 0.0076084759, 0.0075228446, 0.0074209573, 0.0073008876, 0.0061725787", \
                        "0.0092559941, 0.0091142290, 0.0088955280, 0.0085924608, 0.0082366613, 0.0079130861, 0.0070604111");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0000819694, 0.0001111749, 0.0002740111, 0.0006522120, -0.0001292244, 0.0003813307, 0.0003672201", \
                        "-0.0001548387, -0.0000879882, 0.0001299011, -0.0000009147, 0.0000060843, 0.0003250355, 0.0003246082", \
                        "-0.0003755839, -0.0003981203, -0.0002715921, 0.0000838703, 0.0002567973, 0.0002837825, 0.0002983551", \
                        "-0.0005546872, -0.0005737705, -0.0004788310, -0.0002963669, -0.0000749067, 0.0001606701, 0.0002505651", \
                        "-0.0005636856, -0.0005999833, -0.0005738228, -0.0004640880, -0.0002449572, -0.0000150311, 0.0001574538", \
                        "-0.0001925886, -0.0002176577, -0.0002868627, -0.0003358537, -0.0002916995, -0.0001861566, -0.0000051782", \
                        "0.0012903445, 0.0011562357, 0.0009102619, 0.0005879877, 0.0002859081, 0.0000697590, 0.0000439581");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0102262161, 0.0102532519, 0.0102171846, 0.0098399427, 0.0105807119, 0.0095691431, 0.0076365596", \
                        "0.0100209934, 0.0100801787, 0.0100353907, 0.0104139975, 0.0104319744, 0.0095915894, 0.0076456381", \
                        "0.0097563015, 0.0099349294, 0.0100327706, 0.0099203600, 0.0098742699, 0.0092819394, 0.0074140599", \
                        "0.0096964598, 0.0097599342, 0.0098198339, 0.0099124951, 0.0099574058, 0.0094580702, 0.0076735552", \
                        "0.0097463466, 0.0098027429, 0.0098527228, 0.0098221450, 0.0098336356, 0.0095522908, 0.0079611710", \
                        "0.0102171055, 0.0102059895, 0.0101472120, 0.0101025251, 0.0100146152, 0.0098367566, 0.0085619985", \
                        "0.0115888742, 0.0114996541, 0.0113593877, 0.0111337246, 0.0108420935, 0.0105396239, 0.0096242359");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0001560920, 0.0001673943, 0.0003084443, 0.0007438099, 0.0000047721, 0.0003717975, 0.0003536891", \
                        "-0.0000406095, 0.0000005453, 0.0001976752, -0.0000039122, -0.0000008377, 0.0003181876, 0.0003130062", \
                        "-0.0002365536, -0.0002624202, -0.0001590427, 0.0001466347, 0.0002856985, 0.0002762209, 0.0002873207", \
                        "-0.0004498022, -0.0004507861, -0.0003668512, -0.0001833526, -0.0000011493, 0.0001821638, 0.0002508454", \
                        "-0.0005511963, -0.0005915431, -0.0005365758, -0.0003207487, -0.0001832429, 0.0000240049, 0.0001733098", \
                        "-0.0004218234, -0.0004498016, -0.0004344098, -0.0004158414, -0.0003045080, -0.0001622963, 0.0000123952", \
                        "0.0005244516, 0.0004261427, 0.0002824240, 0.0001094307, -0.0000248595, -0.0000842682, -0.0000143404");
                }
            }
        }
    }
}
