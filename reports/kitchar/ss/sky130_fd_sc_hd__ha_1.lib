/* sky130_fd_sc_hd__ha_1__ss_100C_1v60, written by python -m itty_carry.kitchar from build/kitchar/ss/sky130_fd_sc_hd__ha_1.json */
library ("sky130_fd_sc_hd__ha_1__ss_100C_1v60") {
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
    cell ("sky130_fd_sc_hd__ha_1") {
        area : 12.5120000000;
        cell_leakage_power : 0.0305338800;
        leakage_power () {
            when : "!A&!B";
            value : 0.0295144000;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0325648000;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0321012800;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0279550400;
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
            capacitance : 0.0032937375;
            rise_capacitance : 0.0033008000;
            fall_capacitance : 0.0032866750;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0030068656;
            rise_capacitance : 0.0030064375;
            fall_capacitance : 0.0030072938;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B)";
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
                    values("0.1852420000, 0.1958740000, 0.2171960000, 0.2593690000, 0.3460740000, 0.5369170000, 0.9651390000", \
                        "0.1908810000, 0.2015110000, 0.2228420000, 0.2650140000, 0.3519020000, 0.5414800000, 0.9696720000", \
                        "0.2024820000, 0.2131210000, 0.2344640000, 0.2767360000, 0.3638780000, 0.5536690000, 0.9819040000", \
                        "0.2272490000, 0.2378770000, 0.2592070000, 0.3014140000, 0.3884540000, 0.5790620000, 1.0073300000", \
                        "0.2828180000, 0.2934940000, 0.3148110000, 0.3569650000, 0.4437830000, 0.6344410000, 1.0629200000", \
                        "0.3882300000, 0.4000410000, 0.4229030000, 0.4668180000, 0.5552670000, 0.7462920000, 1.1749300000", \
                        "0.5565270000, 0.5702950000, 0.5966500000, 0.6446580000, 0.7363040000, 0.9293580000, 1.3596200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0482810000, 0.0576610000, 0.0783680000, 0.1253040000, 0.2355720000, 0.4929830000, 1.0898820000", \
                        "0.0482870000, 0.0576700000, 0.0783840000, 0.1253520000, 0.2355940000, 0.4930350000, 1.0898940000", \
                        "0.0483330000, 0.0577400000, 0.0784270000, 0.1253350000, 0.2356020000, 0.4930410000, 1.0898770000", \
                        "0.0486050000, 0.0579720000, 0.0785410000, 0.1255120000, 0.2356640000, 0.4929200000, 1.0898850000", \
                        "0.0504300000, 0.0598530000, 0.0795710000, 0.1259750000, 0.2360760000, 0.4930410000, 1.0898530000", \
                        "0.0571230000, 0.0665900000, 0.0857210000, 0.1318470000, 0.2393200000, 0.4939200000, 1.0898900000", \
                        "0.0713400000, 0.0806500000, 0.1002200000, 0.1428100000, 0.2473500000, 0.4989500000, 1.0923200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.2638930000, 0.2734570000, 0.2915130000, 0.3235420000, 0.3795430000, 0.4854180000, 0.6979610000", \
                        "0.2694060000, 0.2789720000, 0.2970500000, 0.3291830000, 0.3855790000, 0.4889600000, 0.7014730000", \
                        "0.2830820000, 0.2926470000, 0.3107320000, 0.3429100000, 0.3995210000, 0.5046150000, 0.7171150000", \
                        "0.3163440000, 0.3258890000, 0.3439840000, 0.3761490000, 0.4328820000, 0.5385790000, 0.7510760000", \
                        "0.3964760000, 0.4061750000, 0.4240890000, 0.4563560000, 0.5131210000, 0.6190450000, 0.8315940000", \
                        "0.5852990000, 0.5951450000, 0.6132970000, 0.6453600000, 0.7023130000, 0.8083650000, 1.0210500000", \
                        "0.9526920000, 0.9650160000, 0.9880990000, 1.0270900000, 1.0913500000, 1.2032300000, 1.4180300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0472700000, 0.0532130000, 0.0653190000, 0.0898710000, 0.1415350000, 0.2530210000, 0.5107810000", \
                        "0.0472750000, 0.0532280000, 0.0653190000, 0.0898790000, 0.1416090000, 0.2532860000, 0.5108010000", \
                        "0.0473280000, 0.0532420000, 0.0653820000, 0.0899930000, 0.1416300000, 0.2530440000, 0.5108030000", \
                        "0.0475240000, 0.0533770000, 0.0656060000, 0.0901630000, 0.1418300000, 0.2531380000, 0.5108490000", \
                        "0.0486110000, 0.0542810000, 0.0668650000, 0.0913600000, 0.1423230000, 0.2530300000, 0.5108970000", \
                        "0.0499200000, 0.0569300000, 0.0683700000, 0.0919800000, 0.1429800000, 0.2531700000, 0.5108700000", \
                        "0.0714000000, 0.0782100000, 0.0898100000, 0.1131400000, 0.1608500000, 0.2650700000, 0.5150700000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1761660000, 0.1867970000, 0.2081090000, 0.2502310000, 0.3368670000, 0.5276440000, 0.9558920000", \
                        "0.1810520000, 0.1916820000, 0.2130060000, 0.2552020000, 0.3419410000, 0.5319510000, 0.9601950000", \
                        "0.1926770000, 0.2033110000, 0.2246370000, 0.2668520000, 0.3537860000, 0.5438650000, 0.9721170000", \
                        "0.2200720000, 0.2307020000, 0.2520090000, 0.2941550000, 0.3810650000, 0.5715220000, 0.9998960000", \
                        "0.2841830000, 0.2947900000, 0.3160510000, 0.3581360000, 0.4448030000, 0.6354440000, 1.0640300000", \
                        "0.3991440000, 0.4108650000, 0.4339370000, 0.4779140000, 0.5665120000, 0.7573580000, 1.1860800000", \
                        "0.5627360000, 0.5779060000, 0.6055280000, 0.6545830000, 0.7461950000, 0.9390480000, 1.3697700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0482770000, 0.0576560000, 0.0783660000, 0.1253220000, 0.2355790000, 0.4930430000, 1.0898630000", \
                        "0.0482900000, 0.0576690000, 0.0783710000, 0.1253510000, 0.2356000000, 0.4929890000, 1.0898430000", \
                        "0.0483380000, 0.0577330000, 0.0784330000, 0.1254010000, 0.2356210000, 0.4929830000, 1.0898680000", \
                        "0.0486150000, 0.0579760000, 0.0785660000, 0.1254210000, 0.2357790000, 0.4930330000, 1.0898310000", \
                        "0.0505280000, 0.0599300000, 0.0798540000, 0.1261860000, 0.2361060000, 0.4930170000, 1.0898300000", \
                        "0.0607230000, 0.0672510000, 0.0882800000, 0.1322190000, 0.2396300000, 0.4940700000, 1.0898400000", \
                        "0.0808100000, 0.0890600000, 0.1063600000, 0.1475000000, 0.2488700000, 0.4997100000, 1.0930500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.2374900000, 0.2468600000, 0.2645600000, 0.2959940000, 0.3515070000, 0.4565050000, 0.6689420000", \
                        "0.2431830000, 0.2525540000, 0.2702770000, 0.3017800000, 0.3573460000, 0.4603460000, 0.6727540000", \
                        "0.2564600000, 0.2658230000, 0.2835470000, 0.3150810000, 0.3707880000, 0.4754320000, 0.6878440000", \
                        "0.2890690000, 0.2984300000, 0.3161370000, 0.3476560000, 0.4034500000, 0.5086030000, 0.7210320000", \
                        "0.3688570000, 0.3782640000, 0.3958540000, 0.4273790000, 0.4832830000, 0.5886730000, 0.8011450000", \
                        "0.5562640000, 0.5655620000, 0.5834520000, 0.6154320000, 0.6715980000, 0.7772310000, 0.9898230000", \
                        "0.9025110000, 0.9157050000, 0.9392820000, 0.9791700000, 1.0444100000, 1.1575100000, 1.3730200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0456670000, 0.0515280000, 0.0634730000, 0.0878290000, 0.1396710000, 0.2523950000, 0.5104130000", \
                        "0.0456750000, 0.0515320000, 0.0634910000, 0.0878250000, 0.1396880000, 0.2521400000, 0.5104970000", \
                        "0.0457230000, 0.0515960000, 0.0635440000, 0.0878400000, 0.1398260000, 0.2523700000, 0.5104930000", \
                        "0.0458860000, 0.0517810000, 0.0637330000, 0.0880720000, 0.1398750000, 0.2523600000, 0.5104890000", \
                        "0.0470010000, 0.0527630000, 0.0651210000, 0.0893410000, 0.1407930000, 0.2523230000, 0.5104490000", \
                        "0.0511300000, 0.0556400000, 0.0670100000, 0.0906700000, 0.1413100000, 0.2526900000, 0.5104400000", \
                        "0.0739600000, 0.0800600000, 0.0930200000, 0.1155000000, 0.1635200000, 0.2676900000, 0.5160500000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0064611154, 0.0064160671, 0.0072760702, 0.0068543001, 0.0070578099, 0.0070852164, 0.0060303604", \
                        "0.0065178013, 0.0066495561, 0.0060252388, 0.0067457148, 0.0069083478, 0.0068608388, 0.0058606788", \
                        "0.0065318157, 0.0072357820, 0.0061909691, 0.0066898079, 0.0068672622, 0.0067506136, 0.0057633449", \
                        "0.0066715539, 0.0061756492, 0.0062768983, 0.0064054407, 0.0066133676, 0.0066779054, 0.0057477595", \
                        "0.0062856614, 0.0064071147, 0.0064743117, 0.0066101610, 0.0067079330, 0.0067805174, 0.0060297632", \
                        "0.0063431952, 0.0058141152, 0.0062992614, 0.0054043584, 0.0056320471, 0.0059889420, 0.0063019634", \
                        "0.0061505379, 0.0060588859, 0.0061746615, 0.0062971893, 0.0064090712, 0.0065718203, 0.0065135790");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0109461750, 0.0111204136, 0.0113672414, 0.0115220939, 0.0117254218, 0.0119558294, 0.0120433086", \
                        "0.0108681889, 0.0107619089, 0.0121238876, 0.0115138652, 0.0117730446, 0.0119588637, 0.0120597028", \
                        "0.0109681969, 0.0102648810, 0.0114511465, 0.0113139514, 0.0115502824, 0.0116939052, 0.0118018461", \
                        "0.0108949110, 0.0108754799, 0.0110300471, 0.0112560747, 0.0114708772, 0.0116581076, 0.0117591679", \
                        "0.0107857943, 0.0108694605, 0.0110168633, 0.0111559368, 0.0113343277, 0.0115433966, 0.0116795957", \
                        "0.0107302931, 0.0102444069, 0.0115151761, 0.0103871414, 0.0113984461, 0.0119441072, 0.0098594532", \
                        "0.0107398928, 0.0107099151, 0.0107294380, 0.0108421749, 0.0109651885, 0.0111678672, 0.0113581260");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0066093311, 0.0066639959, 0.0067180677, 0.0069562764, 0.0071514013, 0.0071038351, 0.0061419976", \
                        "0.0064741185, 0.0066743109, 0.0069898861, 0.0070707409, 0.0073163022, 0.0071629086, 0.0061866196", \
                        "0.0062108978, 0.0064381324, 0.0076151144, 0.0073040509, 0.0074700141, 0.0074443005, 0.0064667156", \
                        "0.0063497778, 0.0067944118, 0.0068818590, 0.0070622978, 0.0071989738, 0.0072424363, 0.0063412295", \
                        "0.0064180889, 0.0065400407, 0.0066067084, 0.0067244621, 0.0067971672, 0.0068860916, 0.0061490163", \
                        "0.0066828935, 0.0053058277, 0.0051470061, 0.0060023778, 0.0053332839, 0.0045713154, 0.0082891859", \
                        "0.0062800984, 0.0062900103, 0.0062978454, 0.0064508661, 0.0065744047, 0.0067170465, 0.0066492147");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0107115484, 0.0107818595, 0.0107949757, 0.0112767998, 0.0114988262, 0.0116563134, 0.0117013283", \
                        "0.0106976962, 0.0108442166, 0.0111017368, 0.0112228619, 0.0114497148, 0.0116133492, 0.0117200091", \
                        "0.0106245435, 0.0111799869, 0.0113006090, 0.0111904493, 0.0114172862, 0.0115551212, 0.0116368678", \
                        "0.0106656496, 0.0105953621, 0.0107470070, 0.0109671825, 0.0111966067, 0.0113940513, 0.0115099551", \
                        "0.0104844212, 0.0105671148, 0.0107051534, 0.0109520502, 0.0111889128, 0.0113703469, 0.0114840604", \
                        "0.0102976877, 0.0105188696, 0.0105483882, 0.0111944674, 0.0110829375, 0.0104208798, 0.0130166605", \
                        "0.0103332350, 0.0104194084, 0.0104421140, 0.0105547585, 0.0107029168, 0.0108952271, 0.0110841755");
                }
            }
        }
        pin ("SUM") {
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
                    values("0.4297680000, 0.4394440000, 0.4590310000, 0.4984740000, 0.5815780000, 0.7691300000, 1.1970500000", \
                        "0.4352900000, 0.4449650000, 0.4645680000, 0.5040990000, 0.5875940000, 0.7726280000, 1.2005200000", \
                        "0.4489800000, 0.4586590000, 0.4782720000, 0.5178490000, 0.6015400000, 0.7882880000, 1.2161700000", \
                        "0.4822470000, 0.4919330000, 0.5115650000, 0.5511770000, 0.6349620000, 0.8222430000, 1.2501100000", \
                        "0.5625370000, 0.5722340000, 0.5918850000, 0.6314950000, 0.7153320000, 0.9026490000, 1.3305200000", \
                        "0.7514980000, 0.7612450000, 0.7809310000, 0.8204590000, 0.9042360000, 1.0915500000, 1.5194300000", \
                        "1.1441600000, 1.1541400000, 1.1739600000, 1.2136900000, 1.2975800000, 1.4850500000, 1.9130500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0448930000, 0.0537880000, 0.0737560000, 0.1198410000, 0.2294310000, 0.4887100000, 1.0889140000", \
                        "0.0449050000, 0.0538040000, 0.0737510000, 0.1198600000, 0.2294600000, 0.4886970000, 1.0889150000", \
                        "0.0449240000, 0.0538780000, 0.0738210000, 0.1199060000, 0.2295080000, 0.4887260000, 1.0888970000", \
                        "0.0452390000, 0.0541110000, 0.0740090000, 0.1199570000, 0.2294670000, 0.4887060000, 1.0889130000", \
                        "0.0467020000, 0.0552970000, 0.0748560000, 0.1207750000, 0.2297970000, 0.4886480000, 1.0888700000", \
                        "0.0520730000, 0.0611760000, 0.0791940000, 0.1235880000, 0.2317220000, 0.4891400000, 1.0889100000", \
                        "0.0645200000, 0.0728000000, 0.0916600000, 0.1334600000, 0.2370200000, 0.4914500000, 1.0899900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.4358810000, 0.4474520000, 0.4690250000, 0.5064800000, 0.5692530000, 0.6821700000, 0.9009980000", \
                        "0.4403830000, 0.4519570000, 0.4735440000, 0.5110990000, 0.5746010000, 0.6849800000, 0.9037550000", \
                        "0.4532790000, 0.4648580000, 0.4864580000, 0.5240870000, 0.5879460000, 0.6998920000, 0.9186680000", \
                        "0.4842610000, 0.4958080000, 0.5174050000, 0.5550690000, 0.6190300000, 0.7316660000, 0.9504330000", \
                        "0.5518560000, 0.5634590000, 0.5851150000, 0.6227840000, 0.6868620000, 0.7994950000, 1.0182800000", \
                        "0.7039330000, 0.7156580000, 0.7372230000, 0.7749220000, 0.8389440000, 0.9515990000, 1.1704400000", \
                        "1.0277600000, 1.0404200000, 1.0637500000, 1.1039100000, 1.1709000000, 1.2862200000, 1.5063400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0642480000, 0.0707090000, 0.0836360000, 0.1090840000, 0.1600640000, 0.2696790000, 0.5247060000", \
                        "0.0642490000, 0.0707180000, 0.0836490000, 0.1091090000, 0.1602270000, 0.2696900000, 0.5247170000", \
                        "0.0642800000, 0.0707590000, 0.0837000000, 0.1091700000, 0.1602630000, 0.2695430000, 0.5247250000", \
                        "0.0644560000, 0.0708790000, 0.0839010000, 0.1092720000, 0.1605590000, 0.2697250000, 0.5246540000", \
                        "0.0650080000, 0.0712320000, 0.0846280000, 0.1098500000, 0.1607210000, 0.2694570000, 0.5246200000", \
                        "0.0657400000, 0.0721500000, 0.0850300000, 0.1105400000, 0.1608800000, 0.2697700000, 0.5247300000", \
                        "0.0752000000, 0.0807700000, 0.0939000000, 0.1189800000, 0.1684300000, 0.2750800000, 0.5269900000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.4147510000, 0.4244600000, 0.4441220000, 0.4837370000, 0.5675200000, 0.7550520000, 1.1833600000", \
                        "0.4205460000, 0.4302540000, 0.4499300000, 0.4896070000, 0.5734380000, 0.7588530000, 1.1871100000", \
                        "0.4339570000, 0.4436680000, 0.4633520000, 0.5030620000, 0.5870090000, 0.7741180000, 1.2024200000", \
                        "0.4666880000, 0.4764090000, 0.4961040000, 0.5358330000, 0.6198590000, 0.8074470000, 1.2357200000", \
                        "0.5463920000, 0.5561260000, 0.5758400000, 0.6155600000, 0.6996050000, 0.8872400000, 1.3155000000", \
                        "0.7337660000, 0.7433720000, 0.7631380000, 0.8028850000, 0.8868450000, 1.0744600000, 1.5027800000", \
                        "1.1102500000, 1.1203400000, 1.1402900000, 1.1802200000, 1.2642800000, 1.4523200000, 1.8808000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0449910000, 0.0539480000, 0.0740340000, 0.1203110000, 0.2300670000, 0.4889840000, 1.0889210000", \
                        "0.0449990000, 0.0539650000, 0.0740470000, 0.1203010000, 0.2300530000, 0.4888780000, 1.0889060000", \
                        "0.0450300000, 0.0539770000, 0.0740950000, 0.1203740000, 0.2300360000, 0.4888770000, 1.0889050000", \
                        "0.0453280000, 0.0543530000, 0.0742730000, 0.1205130000, 0.2300720000, 0.4889850000, 1.0888930000", \
                        "0.0470050000, 0.0551020000, 0.0751720000, 0.1211560000, 0.2303900000, 0.4889570000, 1.0889300000", \
                        "0.0524300000, 0.0617470000, 0.0789420000, 0.1236050000, 0.2315720000, 0.4890100000, 1.0889000000", \
                        "0.0666000000, 0.0753500000, 0.0931200000, 0.1352500000, 0.2376800000, 0.4913900000, 1.0896800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.4167880000, 0.4283670000, 0.4499550000, 0.4874870000, 0.5504320000, 0.6633670000, 0.8821980000", \
                        "0.4194200000, 0.4310040000, 0.4526030000, 0.4901930000, 0.5538200000, 0.6640450000, 0.8828260000", \
                        "0.4290560000, 0.4406430000, 0.4622510000, 0.4998710000, 0.5636890000, 0.6755340000, 0.8942980000", \
                        "0.4565180000, 0.4680970000, 0.4896880000, 0.5273430000, 0.5912260000, 0.7037120000, 0.9224990000", \
                        "0.5271750000, 0.5388630000, 0.5603710000, 0.5980470000, 0.6619990000, 0.7746640000, 0.9934520000", \
                        "0.6976570000, 0.7092650000, 0.7309400000, 0.7684400000, 0.8324500000, 0.9451370000, 1.1640000000", \
                        "1.0700700000, 1.0829900000, 1.1068000000, 1.1470400000, 1.2137200000, 1.3286000000, 1.5484200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0642470000, 0.0707090000, 0.0836310000, 0.1090740000, 0.1601150000, 0.2697180000, 0.5246860000", \
                        "0.0642520000, 0.0707180000, 0.0836530000, 0.1090830000, 0.1602420000, 0.2696830000, 0.5247120000", \
                        "0.0642860000, 0.0707550000, 0.0836800000, 0.1091780000, 0.1602890000, 0.2697040000, 0.5246890000", \
                        "0.0643970000, 0.0708910000, 0.0838700000, 0.1092660000, 0.1606020000, 0.2697280000, 0.5246980000", \
                        "0.0650540000, 0.0717540000, 0.0846980000, 0.1101960000, 0.1611090000, 0.2697620000, 0.5246680000", \
                        "0.0660800000, 0.0726300000, 0.0852100000, 0.1104400000, 0.1613500000, 0.2697400000, 0.5246400000", \
                        "0.0792800000, 0.0850200000, 0.0965700000, 0.1208000000, 0.1692200000, 0.2750000000, 0.5267800000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0054241415, 0.0055285231, 0.0055534241, 0.0057584033, 0.0059425216, 0.0059674008, 0.0050216997", \
                        "0.0054205807, 0.0053926357, 0.0054082384, 0.0057294866, 0.0058986911, 0.0058785611, 0.0049535962", \
                        "0.0055520193, 0.0055156925, 0.0054487406, 0.0056843782, 0.0058425510, 0.0058037512, 0.0048927995", \
                        "0.0052918615, 0.0054095967, 0.0055026500, 0.0056424708, 0.0058271309, 0.0058755976, 0.0050149505", \
                        "0.0052888091, 0.0053487903, 0.0054008660, 0.0055217749, 0.0056700984, 0.0057663789, 0.0050356346", \
                        "0.0052647565, 0.0052484715, 0.0053549236, 0.0054274840, 0.0055692846, 0.0057071727, 0.0052884370", \
                        "0.0051969998, 0.0052270529, 0.0052563887, 0.0053469943, 0.0054708803, 0.0056326073, 0.0055939100");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0105581980, 0.0108525519, 0.0113537160, 0.0121209079, 0.0125729299, 0.0128282469, 0.0130089454", \
                        "0.0105505185, 0.0108721353, 0.0113323073, 0.0120480435, 0.0125411681, 0.0128055574, 0.0129795668", \
                        "0.0106807736, 0.0110102392, 0.0115140297, 0.0120071422, 0.0124594050, 0.0127293902, 0.0129049144", \
                        "0.0108538815, 0.0109886878, 0.0114245363, 0.0119833192, 0.0123973946, 0.0126559721, 0.0128316885", \
                        "0.0110957065, 0.0112713002, 0.0115895605, 0.0120076914, 0.0123396411, 0.0125932219, 0.0127677603", \
                        "0.0116223354, 0.0114963385, 0.0119453843, 0.0120417160, 0.0122822933, 0.0125513410, 0.0125954429", \
                        "0.0119005572, 0.0119125191, 0.0119704476, 0.0120503910, 0.0122014380, 0.0124016439, 0.0126742599");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0109461750, 0.0110368805, 0.0110609124, 0.0114143567, 0.0114615402, 0.0110878795, 0.0096507161", \
                        "0.0108681889, 0.0107508505, 0.0109801090, 0.0113960460, 0.0115178150, 0.0111402853, 0.0097101175", \
                        "0.0109681969, 0.0114735746, 0.0116709769, 0.0112007923, 0.0113121055, 0.0109970207, 0.0095564792", \
                        "0.0108949110, 0.0108584620, 0.0109853632, 0.0111435675, 0.0112687833, 0.0109899512, 0.0095955266", \
                        "0.0107857943, 0.0108717095, 0.0110058934, 0.0111242388, 0.0112913016, 0.0110733544, 0.0097669836", \
                        "0.0107302931, 0.0110731767, 0.0112294715, 0.0104230742, 0.0102308357, 0.0097675433, 0.0116611182", \
                        "0.0107398928, 0.0108379623, 0.0108391237, 0.0109384764, 0.0110922669, 0.0111984926, 0.0105490215");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0064611154, 0.0064552492, 0.0069942002, 0.0068865337, 0.0070616093, 0.0072187020, 0.0072855611", \
                        "0.0065178013, 0.0068472769, 0.0062051931, 0.0067733844, 0.0069902883, 0.0070639917, 0.0071264269", \
                        "0.0065318157, 0.0057884408, 0.0057542444, 0.0067085962, 0.0068586260, 0.0069730769, 0.0070246979", \
                        "0.0066715539, 0.0061721727, 0.0062881097, 0.0064655167, 0.0066190266, 0.0067646094, 0.0068121817", \
                        "0.0062856614, 0.0063245014, 0.0064814259, 0.0066686576, 0.0068898684, 0.0069734725, 0.0070402058", \
                        "0.0063431952, 0.0052183635, 0.0068575234, 0.0065840886, 0.0065323281, 0.0066778978, 0.0067717267", \
                        "0.0061505379, 0.0060608638, 0.0062460443, 0.0064182659, 0.0065816248, 0.0067253538, 0.0068060830");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0050668779, 0.0051122967, 0.0052178996, 0.0053328767, 0.0055349705, 0.0055328267, 0.0045883558", \
                        "0.0049924096, 0.0050076385, 0.0051451983, 0.0053460042, 0.0055098250, 0.0054910911, 0.0045650783", \
                        "0.0049532670, 0.0052558706, 0.0053330135, 0.0053166274, 0.0054856319, 0.0054272271, 0.0045180123", \
                        "0.0049134737, 0.0049919632, 0.0050931869, 0.0052455473, 0.0054492152, 0.0055103491, 0.0046556974", \
                        "0.0047791865, 0.0048603574, 0.0049271847, 0.0050586547, 0.0052208584, 0.0052983785, 0.0045823966", \
                        "0.0047023211, 0.0047424852, 0.0047986770, 0.0048817782, 0.0050402840, 0.0051942592, 0.0048007126", \
                        "0.0045911662, 0.0045991010, 0.0046685042, 0.0047290193, 0.0048820746, 0.0050513850, 0.0050174537");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0105821453, 0.0108510028, 0.0113286759, 0.0119523342, 0.0123688175, 0.0126190867, 0.0127823229", \
                        "0.0105612428, 0.0109201360, 0.0112744853, 0.0118852792, 0.0123301035, 0.0125804803, 0.0127533375", \
                        "0.0107878547, 0.0107341057, 0.0112827825, 0.0118299156, 0.0122356617, 0.0124882980, 0.0126588958", \
                        "0.0107398455, 0.0109366583, 0.0113019795, 0.0117643025, 0.0121399330, 0.0123892785, 0.0125627261", \
                        "0.0109572098, 0.0111178298, 0.0113816486, 0.0117347956, 0.0120391828, 0.0122916505, 0.0124697696", \
                        "0.0111786795, 0.0111356674, 0.0118852781, 0.0115509175, 0.0119049035, 0.0121037415, 0.0124181496", \
                        "0.0116812441, 0.0116540369, 0.0117177652, 0.0117776423, 0.0119019289, 0.0121196151, 0.0123295161");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0107115484, 0.0108393837, 0.0110471612, 0.0111244031, 0.0111889040, 0.0109295290, 0.0094502892", \
                        "0.0106976962, 0.0105305373, 0.0102257011, 0.0110686931, 0.0110903290, 0.0109369647, 0.0095083960", \
                        "0.0106245435, 0.0103080889, 0.0109956663, 0.0110286848, 0.0111372416, 0.0108478308, 0.0094412215", \
                        "0.0106656496, 0.0105802966, 0.0106896954, 0.0108487821, 0.0109505254, 0.0106646527, 0.0092964597", \
                        "0.0104844212, 0.0105566508, 0.0106946378, 0.0108290526, 0.0108904578, 0.0107173059, 0.0094410568", \
                        "0.0102976877, 0.0102516201, 0.0104575371, 0.0107270716, 0.0109178226, 0.0106238358, 0.0099641858", \
                        "0.0103332350, 0.0103818956, 0.0105168824, 0.0105912826, 0.0107197347, 0.0108386362, 0.0102472075");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0066093311, 0.0067706448, 0.0072987768, 0.0069840519, 0.0071727342, 0.0073369754, 0.0074125264", \
                        "0.0064741185, 0.0068778851, 0.0062059061, 0.0071080820, 0.0072512738, 0.0074069333, 0.0074552040", \
                        "0.0062108978, 0.0078605821, 0.0070037968, 0.0073246062, 0.0075002460, 0.0075658565, 0.0076276504", \
                        "0.0063497778, 0.0068165522, 0.0069228638, 0.0070901211, 0.0072608512, 0.0073904079, 0.0074424356", \
                        "0.0064180889, 0.0064617104, 0.0066218564, 0.0068048123, 0.0070088410, 0.0071106999, 0.0071809369", \
                        "0.0066828935, 0.0062516371, 0.0062821548, 0.0059984377, 0.0065052508, 0.0066990562, 0.0064353879", \
                        "0.0062800984, 0.0063817472, 0.0064826585, 0.0065871223, 0.0067800454, 0.0069257613, 0.0070074523");
                }
            }
        }
    }
}
