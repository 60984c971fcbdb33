/* sky130_fd_sc_hd__o21ai_2__tt_025C_1v80, written by python -m itty_carry.kitchar from build/kitchar/tt/sky130_fd_sc_hd__o21ai_2.json */
library ("sky130_fd_sc_hd__o21ai_2__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__o21ai_2") {
        area : 8.7584000000;
        cell_leakage_power : 0.0156328673;
        leakage_power () {
            when : "!A1&!A2&!B1";
            value : 0.0067039020;
        }
        leakage_power () {
            when : "!A1&!A2&B1";
            value : 0.0221374800;
        }
        leakage_power () {
            when : "!A1&A2&!B1";
            value : 0.0068881860;
        }
        leakage_power () {
            when : "!A1&A2&B1";
            value : 0.0237870000;
        }
        leakage_power () {
            when : "A1&!A2&!B1";
            value : 0.0068882040;
        }
        leakage_power () {
            when : "A1&!A2&B1";
            value : 0.0279842400;
        }
        leakage_power () {
            when : "A1&A2&!B1";
            value : 0.0068881860;
        }
        leakage_power () {
            when : "A1&A2&B1";
            value : 0.0237857400;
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
            capacitance : 0.0051522833;
            rise_capacitance : 0.0051691833;
            fall_capacitance : 0.0051353833;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0046584806;
            rise_capacitance : 0.0046906056;
            fall_capacitance : 0.0046263556;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0048133222;
            rise_capacitance : 0.0048159944;
            fall_capacitance : 0.0048106500;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A1&!A2)|!B1)";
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
                    values("0.0897126000, 0.0959163000, 0.1112030000, 0.1485000000, 0.2415220000, 0.4745940000, 1.0599200000", \
                        "0.0942519000, 0.1005310000, 0.1160250000, 0.1539680000, 0.2469200000, 0.4796900000, 1.0651900000", \
                        "0.1064260000, 0.1127030000, 0.1282490000, 0.1663960000, 0.2600340000, 0.4933760000, 1.0791100000", \
                        "0.1338320000, 0.1401580000, 0.1555510000, 0.1936180000, 0.2877010000, 0.5217580000, 1.1079500000", \
                        "0.1898500000, 0.1974530000, 0.2149590000, 0.2547370000, 0.3487480000, 0.5828960000, 1.1695800000", \
                        "0.2877700000, 0.2978610000, 0.3220140000, 0.3750700000, 0.4856580000, 0.7235230000, 1.3106900000", \
                        "0.4507120000, 0.4664500000, 0.5035540000, 0.5833060000, 0.7396210000, 1.0344200000, 1.6359300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0642711000, 0.0723382000, 0.0925794000, 0.1432770000, 0.2704850000, 0.5898730000, 1.3934710000", \
                        "0.0642810000, 0.0723470000, 0.0925910000, 0.1433160000, 0.2705340000, 0.5899170000, 1.3934600000", \
                        "0.0642960000, 0.0723540000, 0.0925990000, 0.1433240000, 0.2704740000, 0.5897830000, 1.3934680000", \
                        "0.0652200000, 0.0729310000, 0.0927810000, 0.1434740000, 0.2706780000, 0.5899150000, 1.3934840000", \
                        "0.0810880000, 0.0881710000, 0.1059910000, 0.1517120000, 0.2721400000, 0.5899060000, 1.3934600000", \
                        "0.1196550000, 0.1276540000, 0.1477970000, 0.1939330000, 0.3022680000, 0.5967300000, 1.3934700000", \
                        "0.1973300000, 0.2086700000, 0.2348100000, 0.2914700000, 0.4115000000, 0.6784200000, 1.4106000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0335055000, 0.0359116000, 0.0417103000, 0.0554860000, 0.0889988000, 0.1718350000, 0.3791790000", \
                        "0.0381312000, 0.0405430000, 0.0463645000, 0.0602156000, 0.0933665000, 0.1755620000, 0.3829180000", \
                        "0.0477939000, 0.0502119000, 0.0560340000, 0.0699714000, 0.1036550000, 0.1864510000, 0.3938270000", \
                        "0.0640604000, 0.0671884000, 0.0742046000, 0.0900591000, 0.1245520000, 0.2076860000, 0.4151920000", \
                        "0.0853839000, 0.0894988000, 0.1000030000, 0.1222400000, 0.1666930000, 0.2555110000, 0.4636240000", \
                        "0.1026740000, 0.1100170000, 0.1265520000, 0.1616340000, 0.2286080000, 0.3480390000, 0.5737870000", \
                        "0.0900951000, 0.1022890000, 0.1292970000, 0.1864540000, 0.2943630000, 0.4794210000, 0.7864600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0201415000, 0.0229172000, 0.0298724000, 0.0471774000, 0.0907846000, 0.2006260000, 0.4772610000", \
                        "0.0201169000, 0.0228959000, 0.0298930000, 0.0473403000, 0.0911030000, 0.2008640000, 0.4773130000", \
                        "0.0208550000, 0.0235680000, 0.0303090000, 0.0473870000, 0.0911400000, 0.2005870000, 0.4772510000", \
                        "0.0282840000, 0.0308700000, 0.0373010000, 0.0526730000, 0.0937750000, 0.2007380000, 0.4771590000", \
                        "0.0465880000, 0.0490910000, 0.0572170000, 0.0747260000, 0.1119410000, 0.2081010000, 0.4772810000", \
                        "0.0789770000, 0.0836720000, 0.0941370000, 0.1167880000, 0.1623210000, 0.2571480000, 0.4959370000", \
                        "0.1411300000, 0.1484800000, 0.1645700000, 0.1982800000, 0.2627500000, 0.3795200000, 0.6138700000");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0729041000, 0.0791246000, 0.0944427000, 0.1317970000, 0.2247730000, 0.4578400000, 1.0431700000", \
                        "0.0763043000, 0.0826068000, 0.0981313000, 0.1360770000, 0.2289780000, 0.4613810000, 1.0469000000", \
                        "0.0870594000, 0.0933435000, 0.1088920000, 0.1470940000, 0.2408900000, 0.4741530000, 1.0599100000", \
                        "0.1154510000, 0.1216640000, 0.1370900000, 0.1750600000, 0.2689950000, 0.5030540000, 1.0892800000", \
                        "0.1760970000, 0.1846240000, 0.2030440000, 0.2432090000, 0.3363980000, 0.5700810000, 1.1565500000", \
                        "0.2753570000, 0.2880540000, 0.3158580000, 0.3762150000, 0.4931870000, 0.7276300000, 1.3128900000", \
                        "0.4413610000, 0.4593540000, 0.5010760000, 0.5917180000, 0.7690740000, 1.0853300000, 1.6779500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0642647000, 0.0723303000, 0.0925782000, 0.1432908000, 0.2705070000, 0.5898170000, 1.3934970000", \
                        "0.0642623000, 0.0723363000, 0.0925887000, 0.1433160000, 0.2704840000, 0.5899010000, 1.3934510000", \
                        "0.0642400000, 0.0723290000, 0.0925870000, 0.1433390000, 0.2705660000, 0.5897820000, 1.3934600000", \
                        "0.0672710000, 0.0746500000, 0.0935980000, 0.1432210000, 0.2706820000, 0.5899080000, 1.3934910000", \
                        "0.0928000000, 0.1004160000, 0.1165490000, 0.1574030000, 0.2726490000, 0.5898660000, 1.3934950000", \
                        "0.1395790000, 0.1508530000, 0.1740530000, 0.2226720000, 0.3213300000, 0.5988100000, 1.3934500000", \
                        "0.2161300000, 0.2328200000, 0.2687600000, 0.3420100000, 0.4766700000, 0.7242900000, 1.4148300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0266269000, 0.0288183000, 0.0341757000, 0.0473052000, 0.0800905000, 0.1622000000, 0.3690600000", \
                        "0.0312029000, 0.0334657000, 0.0389632000, 0.0522590000, 0.0848260000, 0.1664970000, 0.3733950000", \
                        "0.0398990000, 0.0424771000, 0.0483964000, 0.0620070000, 0.0951662000, 0.1775100000, 0.3844790000", \
                        "0.0521074000, 0.0556951000, 0.0637673000, 0.0807125000, 0.1159050000, 0.1987090000, 0.4058620000", \
                        "0.0647287000, 0.0704879000, 0.0826714000, 0.1082270000, 0.1555240000, 0.2462110000, 0.4542110000", \
                        "0.0665743000, 0.0760253000, 0.0964564000, 0.1374240000, 0.2111020000, 0.3359610000, 0.5640570000", \
                        "0.0260774000, 0.0420517000, 0.0766786000, 0.1448880000, 0.2647370000, 0.4601430000, 0.7738950000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0133869000, 0.0161068000, 0.0230151000, 0.0403556000, 0.0841839000, 0.1941250000, 0.4703360000", \
                        "0.0134313000, 0.0161563000, 0.0230466000, 0.0404210000, 0.0840761000, 0.1939490000, 0.4702320000", \
                        "0.0154614000, 0.0178570000, 0.0241990000, 0.0406920000, 0.0841990000, 0.1941380000, 0.4703580000", \
                        "0.0238050000, 0.0264640000, 0.0326370000, 0.0474590000, 0.0873980000, 0.1941300000, 0.4703880000", \
                        "0.0415330000, 0.0442330000, 0.0530190000, 0.0701730000, 0.1075030000, 0.2023320000, 0.4703560000", \
                        "0.0751800000, 0.0800830000, 0.0908990000, 0.1141090000, 0.1599000000, 0.2530770000, 0.4898650000", \
                        "0.1417500000, 0.1481200000, 0.1639400000, 0.1974500000, 0.2610700000, 0.3769000000, 0.6099600000");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0237782000, 0.0270487000, 0.0348844000, 0.0533451000, 0.0986129000, 0.2120180000, 0.4966600000", \
                        "0.0290437000, 0.0322104000, 0.0399984000, 0.0587953000, 0.1040580000, 0.2169860000, 0.5018430000", \
                        "0.0424705000, 0.0456901000, 0.0532106000, 0.0718136000, 0.1176650000, 0.2311550000, 0.5162700000", \
                        "0.0656540000, 0.0708786000, 0.0820647000, 0.1035570000, 0.1491120000, 0.2632330000, 0.5487380000", \
                        "0.1036690000, 0.1120130000, 0.1298540000, 0.1640050000, 0.2230190000, 0.3372750000, 0.6228980000", \
                        "0.1672180000, 0.1802540000, 0.2084260000, 0.2632020000, 0.3575250000, 0.5086600000, 0.7948790000", \
                        "0.2818370000, 0.3010540000, 0.3434210000, 0.4279070000, 0.5780450000, 0.8197700000, 1.1930800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0260359000, 0.0306091000, 0.0420002000, 0.0699241000, 0.1367166000, 0.2986600000, 0.7038170000", \
                        "0.0260343000, 0.0306172000, 0.0420190000, 0.0699362000, 0.1367278000, 0.2985750000, 0.7038620000", \
                        "0.0299270000, 0.0334991000, 0.0433490000, 0.0698840000, 0.1367200000, 0.2986630000, 0.7039020000", \
                        "0.0488940000, 0.0513310000, 0.0568540000, 0.0773670000, 0.1377230000, 0.2986470000, 0.7038820000", \
                        "0.0849800000, 0.0882500000, 0.0952130000, 0.1132480000, 0.1580540000, 0.3008110000, 0.7039130000", \
                        "0.1458210000, 0.1506640000, 0.1615940000, 0.1868770000, 0.2380470000, 0.3485470000, 0.7073500000", \
                        "0.2420400000, 0.2489400000, 0.2668700000, 0.3083800000, 0.3889600000, 0.5285500000, 0.8121900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0250928000, 0.0275871000, 0.0335250000, 0.0474467000, 0.0810665000, 0.1639980000, 0.3713900000", \
                        "0.0292780000, 0.0317642000, 0.0377250000, 0.0518018000, 0.0852611000, 0.1682360000, 0.3756840000", \
                        "0.0399418000, 0.0424571000, 0.0481474000, 0.0620790000, 0.0957745000, 0.1786720000, 0.3861870000", \
                        "0.0556100000, 0.0593682000, 0.0677214000, 0.0853729000, 0.1202490000, 0.2033700000, 0.4109770000", \
                        "0.0725222000, 0.0783514000, 0.0912051000, 0.1180380000, 0.1694630000, 0.2604480000, 0.4678330000", \
                        "0.0833032000, 0.0919041000, 0.1117640000, 0.1535750000, 0.2322930000, 0.3692960000, 0.5999940000", \
                        "0.0628366000, 0.0764723000, 0.1065780000, 0.1707090000, 0.2927380000, 0.5046990000, 0.8527690000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0201610000, 0.0229323000, 0.0298888000, 0.0473039000, 0.0911069000, 0.2009122000, 0.4773110000", \
                        "0.0196940000, 0.0226131000, 0.0297730000, 0.0472157000, 0.0909249000, 0.2008730000, 0.4772590000", \
                        "0.0224673000, 0.0247811000, 0.0310476000, 0.0474770000, 0.0911590000, 0.2009060000, 0.4773140000", \
                        "0.0332780000, 0.0364450000, 0.0434650000, 0.0580160000, 0.0951920000, 0.2006350000, 0.4772630000", \
                        "0.0546640000, 0.0593790000, 0.0684150000, 0.0890860000, 0.1265840000, 0.2134970000, 0.4771710000", \
                        "0.0893650000, 0.0955360000, 0.1115650000, 0.1409320000, 0.1950030000, 0.2912760000, 0.5080330000", \
                        "0.1501400000, 0.1610400000, 0.1852100000, 0.2324000000, 0.3154000000, 0.4534900000, 0.6905100000");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0264831073, 0.0265274404, 0.0263488886, 0.0254213731, 0.0265918641, 0.0250948100, 0.0212890064", \
                        "0.0260808123, 0.0261368440, 0.0263459109, 0.0270487158, 0.0262306170, 0.0251457260, 0.0214945456", \
                        "0.0256002631, 0.0256219649, 0.0260057937, 0.0256790289, 0.0260237346, 0.0249838869, 0.0213775123", \
                        "0.0255057543, 0.0255939926, 0.0254118961, 0.0257990810, 0.0257525889, 0.0250507001, 0.0216122367", \
                        "0.0253839237, 0.0252224304, 0.0252938014, 0.0254986615, 0.0255887614, 0.0250123756, 0.0218510078", \
                        "0.0252421063, 0.0253657284, 0.0253039299, 0.0254149964, 0.0256217622, 0.0251804869, 0.0224407250", \
                        "0.0260541727, 0.0260814905, 0.0259865657, 0.0259628698, 0.0259696297, 0.0259220492, 0.0240527165");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0030770875, 0.0031557066, 0.0032758321, 0.0024290979, 0.0033644249, 0.0035059861, 0.0036445243", \
                        "0.0028392795, 0.0028185008, 0.0028001387, 0.0033912946, 0.0030776500, 0.0031723772, 0.0033013828", \
                        "0.0026496212, 0.0027886007, 0.0027075767, 0.0032522118, 0.0028992003, 0.0029882618, 0.0031801616", \
                        "0.0019920461, 0.0020225800, 0.0023294424, 0.0023377066, 0.0026815012, 0.0029194390, 0.0031164320", \
                        "0.0015909605, 0.0018028151, 0.0019636869, 0.0021289163, 0.0023990845, 0.0027481265, 0.0030177063", \
                        "0.0016548049, 0.0016892035, 0.0018606221, 0.0019134778, 0.0020884317, 0.0025647735, 0.0029690382", \
                        "0.0027462057, 0.0026807602, 0.0026558159, 0.0025847736, 0.0025535915, 0.0025976040, 0.0028704204");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0214780527, 0.0215208784, 0.0215007508, 0.0224405117, 0.0214272995, 0.0203250482, 0.0166491834", \
                        "0.0210514561, 0.0210954163, 0.0213646242, 0.0209538157, 0.0212640151, 0.0202502282, 0.0166247626", \
                        "0.0205446401, 0.0205718314, 0.0209516768, 0.0207574278, 0.0209643895, 0.0199782789, 0.0164280292", \
                        "0.0204250659, 0.0204906441, 0.0203984969, 0.0207365019, 0.0207151655, 0.0200185953, 0.0166454864", \
                        "0.0204807005, 0.0204074734, 0.0204549422, 0.0205361926, 0.0206195066, 0.0200455198, 0.0169197043", \
                        "0.0212047714, 0.0212062680, 0.0211916387, 0.0210888899, 0.0210296192, 0.0204075025, 0.0175406912", \
                        "0.0235584865, 0.0234962533, 0.0233555924, 0.0230789683, 0.0226412915, 0.0219700495, 0.0194783438");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0004760538, 0.0006238468, 0.0008146913, 0.0002102820, 0.0008976062, 0.0009479586, 0.0009768816", \
                        "0.0001312511, 0.0003717791, 0.0002848070, 0.0009081645, 0.0009415791, 0.0010143558, 0.0010852541", \
                        "-0.0002571979, -0.0000925848, -0.0000254656, 0.0003293942, 0.0007968131, 0.0009579008, 0.0010900483", \
                        "-0.0008926267, -0.0007768854, -0.0003161975, -0.0000311385, 0.0005092622, 0.0008882118, 0.0010973045", \
                        "-0.0010091725, -0.0010498247, -0.0008334328, -0.0004792779, -0.0000193788, 0.0005658223, 0.0009515132", \
                        "-0.0009669039, -0.0009181118, -0.0009503186, -0.0008010267, -0.0005408860, -0.0000070863, 0.0009054621", \
                        "0.0004920617, 0.0003900564, 0.0002151105, -0.0000016807, -0.0001494727, -0.0000750524, 0.0004043338");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "!A1&A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0130890110, 0.0133090001, 0.0135843368, 0.0150689460, 0.0144066428, 0.0145368038, 0.0146024573", \
                        "0.0126101609, 0.0127709274, 0.0132905901, 0.0131663354, 0.0141759790, 0.0145837573, 0.0147733724", \
                        "0.0121279653, 0.0122896946, 0.0127470330, 0.0127688729, 0.0134902909, 0.0137408475, 0.0140334025", \
                        "0.0123092005, 0.0123462190, 0.0122265302, 0.0125990385, 0.0129243858, 0.0135895620, 0.0141044841", \
                        "0.0126037952, 0.0124114598, 0.0124217519, 0.0125687438, 0.0125737812, 0.0131140745, 0.0137746636", \
                        "0.0135519473, 0.0135862532, 0.0133019992, 0.0131339865, 0.0130281783, 0.0128689926, 0.0132329348", \
                        "0.0167814710, 0.0166623152, 0.0161790151, 0.0155851454, 0.0148260289, 0.0141194108, 0.0136014678");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("-0.0003016226, -0.0001594769, -0.0000370613, -0.0009531362, 0.0003726281, 0.0005096888, 0.0005218819", \
                        "-0.0007722215, -0.0006247588, -0.0005378934, 0.0003280861, 0.0001848552, 0.0002830274, 0.0003659340", \
                        "-0.0011804852, -0.0010261691, -0.0010363337, -0.0002931861, -0.0001049648, 0.0001560373, 0.0002969290", \
                        "-0.0016256671, -0.0015629374, -0.0011694603, -0.0010511108, -0.0004985626, -0.0000637431, 0.0001899979", \
                        "-0.0013293168, -0.0012352536, -0.0012859436, -0.0012588319, -0.0009048845, -0.0004287624, -0.0000158958", \
                        "-0.0004065473, -0.0005758948, -0.0006013130, -0.0008001779, -0.0009182053, -0.0006175433, -0.0001780622", \
                        "0.0027855482, 0.0024988777, 0.0021001834, 0.0013924552, 0.0006121724, -0.0000087640, -0.0001341938");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "A1&!A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0173283553, 0.0175494456, 0.0177919927, 0.0193182148, 0.0186431961, 0.0187592543, 0.0188402415", \
                        "0.0168503011, 0.0169902622, 0.0176017365, 0.0170678391, 0.0184239513, 0.0188080674, 0.0190086141", \
                        "0.0164978098, 0.0166627697, 0.0171614948, 0.0161372756, 0.0177230474, 0.0179709567, 0.0182701609", \
                        "0.0164744597, 0.0164001131, 0.0165056052, 0.0162762747, 0.0171441209, 0.0178354612, 0.0183434487", \
                        "0.0167863124, 0.0166787432, 0.0167344761, 0.0166570967, 0.0167710893, 0.0173686278, 0.0183179409", \
                        "0.0178104623, 0.0177411722, 0.0176305879, 0.0174237146, 0.0172942079, 0.0182841303, 0.0181673351", \
                        "0.0209804787, 0.0208318473, 0.0204307087, 0.0198258515, 0.0190426055, 0.0183698858, 0.0182412855");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0030231254, 0.0032113886, 0.0035259438, 0.0025595832, 0.0036679315, 0.0039391187, 0.0040555900", \
                        "0.0027955440, 0.0028929008, 0.0028767494, 0.0036973096, 0.0035287947, 0.0037116861, 0.0039008029", \
                        "0.0024611459, 0.0025674456, 0.0023726556, 0.0028023244, 0.0032157507, 0.0035607173, 0.0038206825", \
                        "0.0018833136, 0.0020240696, 0.0023151391, 0.0024110465, 0.0029134284, 0.0033877694, 0.0037293198", \
                        "0.0018489531, 0.0019481163, 0.0019844989, 0.0021718415, 0.0025162148, 0.0030430653, 0.0035330618", \
                        "0.0027294319, 0.0025936731, 0.0025066471, 0.0024866019, 0.0024655234, 0.0028567701, 0.0034074086", \
                        "0.0052329589, 0.0050830030, 0.0048764466, 0.0044356673, 0.0038831917, 0.0034242503, 0.0034178352");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "A1&A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0130064639, 0.0132228951, 0.0134569169, 0.0149358808, 0.0142769152, 0.0144105137, 0.0144794418", \
                        "0.0125405928, 0.0126791322, 0.0131596519, 0.0129950318, 0.0139889880, 0.0143826824, 0.0145789653", \
                        "0.0121080016, 0.0122576298, 0.0126722753, 0.0126245313, 0.0132915462, 0.0135322390, 0.0138390274", \
                        "0.0123286709, 0.0123585084, 0.0122188465, 0.0125480205, 0.0127765637, 0.0133769744, 0.0138885026", \
                        "0.0126505787, 0.0124523229, 0.0124530784, 0.0125791954, 0.0125272179, 0.0129644840, 0.0135568866", \
                        "0.0136287774, 0.0136616112, 0.0133714310, 0.0131927640, 0.0130597346, 0.0128325287, 0.0130818242", \
                        "0.0169245241, 0.0168021248, 0.0163113459, 0.0157093145, 0.0149354328, 0.0141909434, 0.0135871218");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("-0.0005235641, -0.0000873131, 0.0005960138, -0.0006653505, 0.0002980066, 0.0004423178, 0.0004519550", \
                        "-0.0008384063, -0.0006809791, -0.0006048834, 0.0002436325, 0.0001108114, 0.0002114724, 0.0002954478", \
                        "-0.0012468785, -0.0011112372, -0.0011199846, -0.0004006964, -0.0001769129, 0.0000815200, 0.0002246391", \
                        "-0.0016891205, -0.0016367002, -0.0012952591, -0.0011644420, -0.0005713337, -0.0001314148, 0.0001204191", \
                        "-0.0014479862, -0.0013377410, -0.0014022262, -0.0013057604, -0.0009472830, -0.0004927016, -0.0000823068", \
                        "-0.0003882775, -0.0005551654, -0.0006151652, -0.0008164727, -0.0009550918, -0.0006613259, -0.0002341508", \
                        "0.0028859053, 0.0026252380, 0.0021907401, 0.0014697222, 0.0006524059, -0.0000029825, -0.0001537399");
                }
            }
        }
    }
}
