/* itc_sumx_1__tt_025C_1v80, written by python -m itty_carry.liberty from build/char/tt/itc_sumx_1.json */
library ("itc_sumx_1__tt_025C_1v80") {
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
    cell ("itc_sumx_1") {
        area : 11.2608000000;
        cell_leakage_power : 0.0159045480;
        leakage_power () {
            when : "!P&!C";
            value : 0.0125370900;
        }
        leakage_power () {
            when : "!P&C";
            value : 0.0145817640;
        }
        leakage_power () {
            when : "P&!C";
            value : 0.0187966800;
        }
        leakage_power () {
            when : "P&C";
            value : 0.0177026580;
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
        pin ("P") {
            direction : "input";
            capacitance : 0.0031245028;
            rise_capacitance : 0.0031080722;
            fall_capacitance : 0.0031409333;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0029241361;
            rise_capacitance : 0.0029267667;
            fall_capacitance : 0.0029215056;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "(P^C)";
            max_capacitance : 0.0741677000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "P";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1413280000, 0.1585100000, 0.1968750000, 0.2834900000, 0.4835190000, 0.9491100000, 2.0355200000", \
                        "0.1461850000, 0.1634080000, 0.2019670000, 0.2889950000, 0.4890960000, 0.9545190000, 2.0411600000", \
                        "0.1550230000, 0.1723110000, 0.2112910000, 0.2993570000, 0.5006230000, 0.9686910000, 2.0555800000", \
                        "0.1715440000, 0.1891080000, 0.2287700000, 0.3181760000, 0.5242660000, 0.9986320000, 2.0861700000", \
                        "0.2286480000, 0.2471660000, 0.2875490000, 0.3786420000, 0.5864650000, 1.0615800000, 2.1500900000", \
                        "0.3375500000, 0.3635350000, 0.4166850000, 0.5206260000, 0.7298470000, 1.2050200000, 2.2944100000", \
                        "0.5086010000, 0.5500090000, 0.6321300000, 0.7826100000, 1.0473300000, 1.5373300000, 2.6276600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1235650000, 0.1467560000, 0.1997820000, 0.3211880000, 0.5997910000, 1.2400100000, 2.7210660000", \
                        "0.1235940000, 0.1467600000, 0.1997890000, 0.3211920000, 0.5998060000, 1.2400510000, 2.7210570000", \
                        "0.1234960000, 0.1467040000, 0.1997780000, 0.3211930000, 0.5998060000, 1.2400480000, 2.7210580000", \
                        "0.1230070000, 0.1464250000, 0.1997370000, 0.3212300000, 0.5998400000, 1.2400500000, 2.7210800000", \
                        "0.1174540000, 0.1411650000, 0.1953890000, 0.3191850000, 0.5999130000, 1.2400510000, 2.7210800000", \
                        "0.1633770000, 0.1840960000, 0.2298380000, 0.3322350000, 0.5931820000, 1.2385400000, 2.7210900000", \
                        "0.2635000000, 0.2895000000, 0.3440500000, 0.4540200000, 0.6814800000, 1.2580700000, 2.7211200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.2445290000, 0.2535140000, 0.2710650000, 0.3031060000, 0.3611590000, 0.4714550000, 0.7302730000", \
                        "0.2454030000, 0.2544160000, 0.2720350000, 0.3042610000, 0.3624300000, 0.4704330000, 0.7343980000", \
                        "0.2537180000, 0.2626630000, 0.2802280000, 0.3124960000, 0.3707190000, 0.4820350000, 0.7448890000", \
                        "0.2804850000, 0.2893440000, 0.3067660000, 0.3389360000, 0.3972880000, 0.5089010000, 0.7696500000", \
                        "0.3484770000, 0.3572170000, 0.3745210000, 0.4067260000, 0.4652360000, 0.5770220000, 0.8263720000", \
                        "0.4990760000, 0.5086010000, 0.5266680000, 0.5602520000, 0.6200070000, 0.7325850000, 0.9683130000", \
                        "0.7516850000, 0.7629230000, 0.7848330000, 0.8235670000, 0.8893010000, 1.0073400000, 1.2627800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0559830000, 0.0617010000, 0.0753624000, 0.1174704000, 0.2151080000, 0.4407680000, 0.9601560000", \
                        "0.0559950000, 0.0617190000, 0.0752963000, 0.1174883000, 0.2151440000, 0.4406900000, 0.9601340000", \
                        "0.0560300000, 0.0617640000, 0.0745960000, 0.1173880000, 0.2151290000, 0.4406980000, 0.9600760000", \
                        "0.0569830000, 0.0635600000, 0.0793490000, 0.1182590000, 0.2151180000, 0.4407850000, 0.9601210000", \
                        "0.0855830000, 0.0934470000, 0.1105890000, 0.1437360000, 0.2252230000, 0.4406480000, 0.9601440000", \
                        "0.1342880000, 0.1464380000, 0.1703910000, 0.2161510000, 0.2988330000, 0.4762690000, 0.9606200000", \
                        "0.2196600000, 0.2383000000, 0.2754800000, 0.3430800000, 0.4593800000, 0.6577800000, 1.0575200000");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1409840000, 0.1583890000, 0.1977350000, 0.2868720000, 0.4900840000, 0.9571620000, 2.0412400000", \
                        "0.1460180000, 0.1635070000, 0.2030350000, 0.2924640000, 0.4961220000, 0.9620990000, 2.0462900000", \
                        "0.1587450000, 0.1762650000, 0.2159150000, 0.3056520000, 0.5098020000, 0.9770550000, 2.0578200000", \
                        "0.1881490000, 0.2055970000, 0.2452170000, 0.3350630000, 0.5396200000, 1.0077100000, 2.0825800000", \
                        "0.2518040000, 0.2693790000, 0.3089570000, 0.3987200000, 0.6033750000, 1.0718700000, 2.1471700000", \
                        "0.3711060000, 0.3945080000, 0.4435200000, 0.5423620000, 0.7478420000, 1.2166800000, 2.2925100000", \
                        "0.5635020000, 0.5995910000, 0.6732490000, 0.8131900000, 1.0678600000, 1.5495500000, 2.6266300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1239580000, 0.1469770000, 0.1998370000, 0.3211890000, 0.5997850000, 1.2400570000, 2.7210740000", \
                        "0.1239790000, 0.1469750000, 0.1998360000, 0.3211930000, 0.5997940000, 1.2400120000, 2.7210740000", \
                        "0.1239910000, 0.1469840000, 0.1998360000, 0.3211940000, 0.5998180000, 1.2400120000, 2.7210650000", \
                        "0.1240910000, 0.1470560000, 0.1999040000, 0.3212520000, 0.5998460000, 1.2400490000, 2.7210720000", \
                        "0.1308100000, 0.1522280000, 0.2024000000, 0.3215040000, 0.5998340000, 1.2400380000, 2.7210800000", \
                        "0.1749070000, 0.1951780000, 0.2401350000, 0.3444190000, 0.6048100000, 1.2400500000, 2.7210700000", \
                        "0.2746100000, 0.3000500000, 0.3532200000, 0.4618800000, 0.6893000000, 1.2633800000, 2.7212200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.2534010000, 0.2622710000, 0.2797070000, 0.3117510000, 0.3700100000, 0.4809850000, 0.7352690000", \
                        "0.2568650000, 0.2657440000, 0.2832200000, 0.3154260000, 0.3737860000, 0.4832810000, 0.7390540000", \
                        "0.2676190000, 0.2764780000, 0.2939320000, 0.3261820000, 0.3845100000, 0.4960030000, 0.7493580000", \
                        "0.2932700000, 0.3021050000, 0.3195160000, 0.3517860000, 0.4103160000, 0.5222310000, 0.7698080000", \
                        "0.3517590000, 0.3606450000, 0.3779440000, 0.4102680000, 0.4689810000, 0.5809570000, 0.8172640000", \
                        "0.4762730000, 0.4856850000, 0.5039860000, 0.5375560000, 0.5977120000, 0.7105400000, 0.9465060000", \
                        "0.6987330000, 0.7093050000, 0.7300710000, 0.7677000000, 0.8335210000, 0.9521870000, 1.1917100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0559580000, 0.0616540000, 0.0753388000, 0.1174629000, 0.2151040000, 0.4407750000, 0.9601320000", \
                        "0.0559640000, 0.0616660000, 0.0753152000, 0.1174841000, 0.2150840000, 0.4406820000, 0.9601500000", \
                        "0.0559850000, 0.0617070000, 0.0750810000, 0.1174740000, 0.2151840000, 0.4407750000, 0.9601380000", \
                        "0.0562230000, 0.0618170000, 0.0777380000, 0.1182870000, 0.2151770000, 0.4407850000, 0.9601240000", \
                        "0.0731420000, 0.0807140000, 0.0973070000, 0.1331000000, 0.2217990000, 0.4408480000, 0.9601270000", \
                        "0.1141140000, 0.1238000000, 0.1431930000, 0.1832270000, 0.2668930000, 0.4620400000, 0.9613900000", \
                        "0.1886300000, 0.2027400000, 0.2312800000, 0.2855800000, 0.3854300000, 0.5793500000, 1.0190300000");
                }
            }
            internal_power () {
                related_pin : "P";
                when : "!C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0087898404, 0.0087749084, 0.0086857597, 0.0083954642, 0.0078986571, 0.0068447398, 0.0045960334", \
                        "0.0087369929, 0.0087263059, 0.0086536368, 0.0084145347, 0.0078195998, 0.0067545017, 0.0045172250", \
                        "0.0084901270, 0.0084861044, 0.0084471225, 0.0082757641, 0.0078091186, 0.0065952149, 0.0043514704", \
                        "0.0080250710, 0.0080430695, 0.0080568628, 0.0079964437, 0.0076727127, 0.0067005888, 0.0044701195", \
                        "0.0076233950, 0.0076495540, 0.0076530486, 0.0077060584, 0.0075550145, 0.0067535570, 0.0046099644", \
                        "0.0073857901, 0.0074070369, 0.0074784793, 0.0075595516, 0.0075498094, 0.0070269765, 0.0051294888", \
                        "0.0076524494, 0.0076760607, 0.0077257745, 0.0078107651, 0.0079293644, 0.0078397158, 0.0065716205");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0150604767, 0.0152896941, 0.0155307655, 0.0157128955, 0.0157483467, 0.0156466090, 0.0156025251", \
                        "0.0148781860, 0.0150946429, 0.0153273915, 0.0154783948, 0.0155760815, 0.0154275522, 0.0153887877", \
                        "0.0147073268, 0.0149059543, 0.0151137071, 0.0152666734, 0.0153171832, 0.0153084597, 0.0152694113", \
                        "0.0146456015, 0.0147971225, 0.0149563862, 0.0151068704, 0.0151798454, 0.0151538201, 0.0151112198", \
                        "0.0146115430, 0.0147064321, 0.0148528257, 0.0150102032, 0.0151172050, 0.0151251246, 0.0150916061", \
                        "0.0146831894, 0.0147291075, 0.0148167853, 0.0149906527, 0.0151527620, 0.0152558803, 0.0152658418", \
                        "0.0151650184, 0.0151704172, 0.0151915271, 0.0153143251, 0.0155093608, 0.0156864826, 0.0157557220");
                }
            }
            internal_power () {
                related_pin : "P";
                when : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0110215340, 0.0110664018, 0.0111017800, 0.0110796430, 0.0107746973, 0.0099077680, 0.0076388983", \
                        "0.0108951285, 0.0109495515, 0.0110145112, 0.0110012497, 0.0107731876, 0.0099411671, 0.0076875030", \
                        "0.0107425093, 0.0107919914, 0.0108655123, 0.0109000868, 0.0106906618, 0.0098466528, 0.0076120321", \
                        "0.0106112722, 0.0106439623, 0.0106971983, 0.0107311334, 0.0105640580, 0.0097678734, 0.0075825604", \
                        "0.0105320041, 0.0105528092, 0.0105899280, 0.0106103889, 0.0104727069, 0.0097863263, 0.0076912945", \
                        "0.0105028805, 0.0105217426, 0.0105391579, 0.0105581900, 0.0104633245, 0.0098649802, 0.0078973133", \
                        "0.0105659268, 0.0105735682, 0.0105762892, 0.0105959668, 0.0105717053, 0.0101504017, 0.0083970328");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0018394310, 0.0018547186, 0.0018768369, 0.0019104718, 0.0019978064, 0.0020854308, 0.0021635499", \
                        "0.0017866630, 0.0018071036, 0.0018427176, 0.0018965872, 0.0019327309, 0.0020106707, 0.0020888490", \
                        "0.0017098351, 0.0017361667, 0.0017799101, 0.0018429894, 0.0019245531, 0.0019740734, 0.0020617699", \
                        "0.0016147423, 0.0016431211, 0.0016966153, 0.0017793111, 0.0018744892, 0.0019668782, 0.0020565839", \
                        "0.0015377335, 0.0015667649, 0.0016230344, 0.0017025644, 0.0018125580, 0.0019335018, 0.0020375110", \
                        "0.0015987656, 0.0016100925, 0.0016319298, 0.0016875849, 0.0017857306, 0.0019041735, 0.0020204435", \
                        "0.0021787949, 0.0021449033, 0.0020948769, 0.0020284552, 0.0019849720, 0.0020026608, 0.0020660279");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "!P";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0077776933, 0.0078566559, 0.0079632643, 0.0079663593, 0.0077833492, 0.0068980189, 0.0046402193", \
                        "0.0077269649, 0.0078077439, 0.0078981935, 0.0079617916, 0.0076561613, 0.0067869314, 0.0045434703", \
                        "0.0076381524, 0.0077040299, 0.0077996135, 0.0078497622, 0.0076484957, 0.0066262290, 0.0043877343", \
                        "0.0074707966, 0.0075300322, 0.0076244983, 0.0076741339, 0.0075322476, 0.0067364811, 0.0045328475", \
                        "0.0073339451, 0.0073946494, 0.0074331160, 0.0075921267, 0.0074927481, 0.0068138751, 0.0046987033", \
                        "0.0073328846, 0.0073561412, 0.0074416148, 0.0075533334, 0.0076056936, 0.0071638846, 0.0052805730", \
                        "0.0077752943, 0.0077837023, 0.0078356047, 0.0079243191, 0.0080565521, 0.0080038157, 0.0067381033");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0150021523, 0.0152490597, 0.0155142833, 0.0157534876, 0.0158984382, 0.0159192533, 0.0159451102", \
                        "0.0149021448, 0.0151388449, 0.0153968444, 0.0156060525, 0.0158189079, 0.0157944274, 0.0158194094", \
                        "0.0148079953, 0.0150224186, 0.0152620010, 0.0154718809, 0.0155995791, 0.0157032491, 0.0157254600", \
                        "0.0147934581, 0.0149594162, 0.0151532537, 0.0153575032, 0.0155002692, 0.0155862320, 0.0156144565", \
                        "0.0147562411, 0.0148683512, 0.0150398884, 0.0152459292, 0.0154349804, 0.0155388289, 0.0155819596", \
                        "0.0148228885, 0.0148779063, 0.0149667916, 0.0151521728, 0.0154021281, 0.0155750634, 0.0156601088", \
                        "0.0149968381, 0.0150268439, 0.0150805290, 0.0152457821, 0.0154918646, 0.0157319724, 0.0158774979");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "P";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0129423060, 0.0129458491, 0.0129288056, 0.0128651167, 0.0125320332, 0.0116891032, 0.0095636982", \
                        "0.0128750593, 0.0128845339, 0.0128836224, 0.0128050138, 0.0125602170, 0.0116956792, 0.0095746634", \
                        "0.0127987737, 0.0128107579, 0.0128190797, 0.0127683538, 0.0124969425, 0.0116585944, 0.0095467325", \
                        "0.0127287903, 0.0127382806, 0.0127456522, 0.0126995559, 0.0124432085, 0.0116113983, 0.0095227026", \
                        "0.0126894068, 0.0126998433, 0.0127102547, 0.0126797681, 0.0124613014, 0.0117140240, 0.0096759574", \
                        "0.0126872337, 0.0127071849, 0.0127069562, 0.0126979931, 0.0125524838, 0.0118988041, 0.0099544468", \
                        "0.0127619027, 0.0127701933, 0.0127679594, 0.0127764063, 0.0127255863, 0.0122731322, 0.0105436972");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0011434235, 0.0011581148, 0.0011918617, 0.0012174795, 0.0013196789, 0.0014040794, 0.0014903708", \
                        "0.0010778006, 0.0010985968, 0.0011184213, 0.0011832899, 0.0012247458, 0.0012941970, 0.0013719528", \
                        "0.0010061217, 0.0010254876, 0.0010635295, 0.0011203062, 0.0011854585, 0.0012446177, 0.0013313643", \
                        "0.0009179580, 0.0009411130, 0.0009856384, 0.0010511249, 0.0011409415, 0.0012236863, 0.0013088580", \
                        "0.0008412860, 0.0008628525, 0.0008990850, 0.0009827959, 0.0010793419, 0.0011877533, 0.0012855054", \
                        "0.0008169551, 0.0008322752, 0.0008713640, 0.0009378119, 0.0010348474, 0.0011523450, 0.0012608574", \
                        "0.0011609655, 0.0011475324, 0.0011317554, 0.0011214839, 0.0011352178, 0.0011948418, 0.0012790751");
                }
            }
        }
    }
}
