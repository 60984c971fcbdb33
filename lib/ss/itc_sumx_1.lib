/* itc_sumx_1__ss_100C_1v60, written by python -m itty_carry.liberty from build/char/ss/itc_sumx_1.json */
library ("itc_sumx_1__ss_100C_1v60") {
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
    cell ("itc_sumx_1") {
        area : 11.2608000000;
        cell_leakage_power : 0.0187708400;
        leakage_power () {
            when : "!P&!C";
            value : 0.0134899200;
        }
        leakage_power () {
            when : "!P&C";
            value : 0.0193121600;
        }
        leakage_power () {
            when : "P&!C";
            value : 0.0205201600;
        }
        leakage_power () {
            when : "P&C";
            value : 0.0217611200;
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
            capacitance : 0.0030643469;
            rise_capacitance : 0.0030463313;
            fall_capacitance : 0.0030823625;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0028372250;
            rise_capacitance : 0.0028401437;
            fall_capacitance : 0.0028343062;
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
                    values("0.2175530000, 0.2421380000, 0.2974100000, 0.4229710000, 0.7132010000, 1.3872800000, 2.9659400000", \
                        "0.2236650000, 0.2483610000, 0.3038810000, 0.4297950000, 0.7200500000, 1.3928200000, 2.9718200000", \
                        "0.2361660000, 0.2609780000, 0.3169020000, 0.4435970000, 0.7345300000, 1.4083100000, 2.9879800000", \
                        "0.2613710000, 0.2864930000, 0.3432570000, 0.4716410000, 0.7644510000, 1.4424700000, 3.0226500000", \
                        "0.3119830000, 0.3373890000, 0.3949050000, 0.5247710000, 0.8252380000, 1.5147700000, 3.0958900000", \
                        "0.4532620000, 0.4836570000, 0.5473030000, 0.6801830000, 0.9819570000, 1.6723200000, 3.2547600000", \
                        "0.7019290000, 0.7480340000, 0.8410340000, 1.0174500000, 1.3424700000, 2.0335500000, 3.6172400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1782400000, 0.2110460000, 0.2861800000, 0.4580160000, 0.8521800000, 1.7576570000, 3.8646300000", \
                        "0.1783600000, 0.2111340000, 0.2861850000, 0.4580170000, 0.8521660000, 1.7576280000, 3.8646300000", \
                        "0.1783560000, 0.2111400000, 0.2861980000, 0.4580260000, 0.8521870000, 1.7576390000, 3.8646300000", \
                        "0.1782540000, 0.2111000000, 0.2861860000, 0.4580500000, 0.8522120000, 1.7576700000, 3.8646400000", \
                        "0.1778550000, 0.2109100000, 0.2861100000, 0.4581250000, 0.8522740000, 1.7576450000, 3.8646400000", \
                        "0.1909430000, 0.2184490000, 0.2845210000, 0.4525410000, 0.8511200000, 1.7576200000, 3.8646600000", \
                        "0.2957000000, 0.3284700000, 0.3980000000, 0.5404000000, 0.8796000000, 1.7559000000, 3.8646900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.4359390000, 0.4500840000, 0.4778450000, 0.5292580000, 0.6219390000, 0.8015090000, 1.3001000000", \
                        "0.4362780000, 0.4504550000, 0.4784030000, 0.5299610000, 0.6233980000, 0.7998790000, 1.3043600000", \
                        "0.4430330000, 0.4572020000, 0.4851780000, 0.5368710000, 0.6304830000, 0.8099070000, 1.3166700000", \
                        "0.4684000000, 0.4824630000, 0.5103240000, 0.5619820000, 0.6557410000, 0.8358690000, 1.3450100000", \
                        "0.5381700000, 0.5521470000, 0.5797670000, 0.6312950000, 0.7251760000, 0.9055340000, 1.4097600000", \
                        "0.7077640000, 0.7216200000, 0.7490260000, 0.8004960000, 0.8945710000, 1.0752300000, 1.5590600000", \
                        "1.0667100000, 1.0818800000, 1.1116300000, 1.1661900000, 1.2644800000, 1.4481100000, 1.9047100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0942360000, 0.1032940000, 0.1338171000, 0.2086610000, 0.3813180000, 0.7791230000, 1.6940670000", \
                        "0.0942420000, 0.1033060000, 0.1338130000, 0.2086520000, 0.3812860000, 0.7790820000, 1.6940480000", \
                        "0.0942730000, 0.1033430000, 0.1337870000, 0.2086760000, 0.3813430000, 0.7790430000, 1.6940370000", \
                        "0.0944000000, 0.1034770000, 0.1327060000, 0.2086610000, 0.3813290000, 0.7791110000, 1.6940570000", \
                        "0.1085590000, 0.1193920000, 0.1461210000, 0.2131300000, 0.3811090000, 0.7791020000, 1.6940600000", \
                        "0.1685320000, 0.1837050000, 0.2143200000, 0.2742890000, 0.4109920000, 0.7801200000, 1.6940600000", \
                        "0.2787000000, 0.3014700000, 0.3466800000, 0.4307100000, 0.5798600000, 0.8774000000, 1.7014600000");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.2129450000, 0.2380340000, 0.2949310000, 0.4241680000, 0.7189160000, 1.3997700000, 2.9794700000", \
                        "0.2183000000, 0.2434850000, 0.3005480000, 0.4300020000, 0.7252100000, 1.4049100000, 2.9846100000", \
                        "0.2318480000, 0.2571310000, 0.3143950000, 0.4441630000, 0.7398380000, 1.4188300000, 2.9985900000", \
                        "0.2642990000, 0.2896250000, 0.3470220000, 0.4771230000, 0.7733370000, 1.4515600000, 3.0290700000", \
                        "0.3363260000, 0.3616450000, 0.4189710000, 0.5491870000, 0.8458370000, 1.5246900000, 3.0884500000", \
                        "0.4889670000, 0.5170770000, 0.5768320000, 0.7072140000, 1.0041000000, 1.6834700000, 3.2425200000", \
                        "0.7578750000, 0.7988490000, 0.8836790000, 1.0498800000, 1.3648200000, 2.0453300000, 3.6053500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1786390000, 0.2112850000, 0.2862410000, 0.4580170000, 0.8521750000, 1.7576520000, 3.8646400000", \
                        "0.1787470000, 0.2113560000, 0.2862400000, 0.4580160000, 0.8521760000, 1.7576640000, 3.8646400000", \
                        "0.1787520000, 0.2113630000, 0.2862480000, 0.4580290000, 0.8521890000, 1.7576690000, 3.8646400000", \
                        "0.1787740000, 0.2113810000, 0.2862900000, 0.4580600000, 0.8522070000, 1.7576280000, 3.8646400000", \
                        "0.1793310000, 0.2117300000, 0.2864740000, 0.4581890000, 0.8522500000, 1.7576650000, 3.8646400000", \
                        "0.2059180000, 0.2340780000, 0.3014950000, 0.4627400000, 0.8522800000, 1.7576400000, 3.8646400000", \
                        "0.3085800000, 0.3405300000, 0.4086300000, 0.5501700000, 0.8904000000, 1.7580800000, 3.8646600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.4462750000, 0.4602840000, 0.4879390000, 0.5394250000, 0.6325850000, 0.8126110000, 1.3086300000", \
                        "0.4499930000, 0.4639970000, 0.4917450000, 0.5432700000, 0.6369350000, 0.8146250000, 1.3133400000", \
                        "0.4613020000, 0.4753110000, 0.5030910000, 0.5547210000, 0.6486150000, 0.8285430000, 1.3257000000", \
                        "0.4908170000, 0.5047800000, 0.5325370000, 0.5841860000, 0.6781880000, 0.8588100000, 1.3520700000", \
                        "0.5575200000, 0.5714450000, 0.5991420000, 0.6507570000, 0.7448700000, 0.9255450000, 1.4097900000", \
                        "0.7081080000, 0.7220220000, 0.7495800000, 0.8012500000, 0.8955690000, 1.0765000000, 1.5424800000", \
                        "1.0213800000, 1.0365200000, 1.0661800000, 1.1211100000, 1.2195400000, 1.4036000000, 1.8470200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0942220000, 0.1032580000, 0.1337586000, 0.2086480000, 0.3813160000, 0.7790560000, 1.6940290000", \
                        "0.0942280000, 0.1032670000, 0.1337580000, 0.2086330000, 0.3812920000, 0.7791160000, 1.6940520000", \
                        "0.0942540000, 0.1032910000, 0.1337750000, 0.2086660000, 0.3813510000, 0.7791200000, 1.6940610000", \
                        "0.0943250000, 0.1034230000, 0.1335040000, 0.2086440000, 0.3814140000, 0.7790990000, 1.6940470000", \
                        "0.0990530000, 0.1114020000, 0.1410480000, 0.2118640000, 0.3812630000, 0.7790930000, 1.6940630000", \
                        "0.1399570000, 0.1532910000, 0.1833560000, 0.2483850000, 0.3997600000, 0.7806700000, 1.6940400000", \
                        "0.2265400000, 0.2444200000, 0.2817800000, 0.3559700000, 0.5065300000, 0.8408400000, 1.7015100000");
                }
            }
            internal_power () {
                related_pin : "P";
                when : "!C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0072651052, 0.0072422248, 0.0071638431, 0.0069387864, 0.0065558997, 0.0057959074, 0.0041164389", \
                        "0.0072594445, 0.0072413776, 0.0071686587, 0.0069722175, 0.0065181381, 0.0057661576, 0.0040840998", \
                        "0.0071944678, 0.0071812041, 0.0071262470, 0.0069563352, 0.0065610683, 0.0056938260, 0.0040036380", \
                        "0.0069482837, 0.0069481999, 0.0069260630, 0.0068238597, 0.0064899395, 0.0056948112, 0.0039983250", \
                        "0.0066155466, 0.0066354828, 0.0066500466, 0.0066207713, 0.0064056190, 0.0057113281, 0.0040412082", \
                        "0.0063169179, 0.0063377139, 0.0063744309, 0.0064000291, 0.0062978285, 0.0057503913, 0.0041823441", \
                        "0.0061239084, 0.0061486235, 0.0061948535, 0.0062688866, 0.0063170228, 0.0060573676, 0.0047891421");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0115936649, 0.0119657283, 0.0123293437, 0.0125425133, 0.0125999390, 0.0125667630, 0.0125291682", \
                        "0.0115211502, 0.0118739236, 0.0122248316, 0.0124192533, 0.0125122782, 0.0124618917, 0.0124262918", \
                        "0.0114375400, 0.0117573736, 0.0120807179, 0.0122701256, 0.0123444506, 0.0123383274, 0.0123013047", \
                        "0.0113857540, 0.0116596461, 0.0119412528, 0.0121226599, 0.0122046168, 0.0121957550, 0.0121583853", \
                        "0.0114211828, 0.0116207957, 0.0118377863, 0.0120105517, 0.0121084227, 0.0121110441, 0.0120739225", \
                        "0.0115234112, 0.0115612612, 0.0117193860, 0.0118930946, 0.0119884753, 0.0120730792, 0.0120591214", \
                        "0.0115471253, 0.0115875083, 0.0116532481, 0.0117730251, 0.0119509748, 0.0120929810, 0.0121420535");
                }
            }
            internal_power () {
                related_pin : "P";
                when : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0089502791, 0.0089665775, 0.0089694981, 0.0089182203, 0.0086756220, 0.0079771880, 0.0062267827", \
                        "0.0088959619, 0.0089220457, 0.0089435052, 0.0088977529, 0.0086741786, 0.0080295539, 0.0062853827", \
                        "0.0088048802, 0.0088371861, 0.0088743047, 0.0088593014, 0.0086510102, 0.0079948567, 0.0062597120", \
                        "0.0086963869, 0.0087265088, 0.0087698412, 0.0087840270, 0.0086173087, 0.0079686950, 0.0062543553", \
                        "0.0086089440, 0.0086290493, 0.0086623254, 0.0086826510, 0.0085549426, 0.0079671517, 0.0062973443", \
                        "0.0085589203, 0.0085707327, 0.0085970005, 0.0086183245, 0.0085265090, 0.0080168327, 0.0064241045", \
                        "0.0085203203, 0.0085366580, 0.0085617173, 0.0085950120, 0.0085637505, 0.0081683976, 0.0067170852");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0016992245, 0.0017128513, 0.0017439275, 0.0017848015, 0.0018610200, 0.0019566403, 0.0020374141", \
                        "0.0016668773, 0.0016837927, 0.0017146960, 0.0017716728, 0.0018270347, 0.0019036727, 0.0019832087", \
                        "0.0016193486, 0.0016409015, 0.0016794700, 0.0017379619, 0.0018146963, 0.0018839216, 0.0019684212", \
                        "0.0015495459, 0.0015775626, 0.0016242683, 0.0016960676, 0.0017818683, 0.0018700162, 0.0019569060", \
                        "0.0014651666, 0.0014938403, 0.0015521297, 0.0016297532, 0.0017398001, 0.0018468718, 0.0019422193", \
                        "0.0014088676, 0.0014324450, 0.0014778355, 0.0015610431, 0.0016817686, 0.0018083423, 0.0019225081", \
                        "0.0014874744, 0.0014926032, 0.0015101591, 0.0015545469, 0.0016430409, 0.0017687803, 0.0018953762");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "!P";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0066041365, 0.0066561983, 0.0067212441, 0.0067090936, 0.0065368310, 0.0058598080, 0.0041204518", \
                        "0.0065764689, 0.0066277585, 0.0066906028, 0.0067053438, 0.0064644974, 0.0058091647, 0.0040696113", \
                        "0.0065336754, 0.0065817276, 0.0066448189, 0.0066591447, 0.0064597615, 0.0057247084, 0.0039893652", \
                        "0.0064379019, 0.0064790167, 0.0065373211, 0.0065623399, 0.0063980040, 0.0057284889, 0.0040048221", \
                        "0.0063020454, 0.0063407972, 0.0064079546, 0.0064598881, 0.0063385005, 0.0057421846, 0.0040571339", \
                        "0.0061840594, 0.0062161709, 0.0062761207, 0.0063457094, 0.0063100789, 0.0058284313, 0.0042426276", \
                        "0.0061439670, 0.0061697704, 0.0062202904, 0.0063047359, 0.0063805171, 0.0061588602, 0.0048618049");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0114117047, 0.0118084263, 0.0121978073, 0.0124525060, 0.0125893382, 0.0126643667, 0.0126881180", \
                        "0.0113780733, 0.0117612560, 0.0121436613, 0.0123766983, 0.0125514064, 0.0126135147, 0.0126369405", \
                        "0.0113410445, 0.0116987641, 0.0120577563, 0.0122863734, 0.0124349514, 0.0125228813, 0.0125470073", \
                        "0.0113401261, 0.0116521461, 0.0119735633, 0.0121904670, 0.0123442216, 0.0124167707, 0.0124401293", \
                        "0.0114378795, 0.0116688263, 0.0119152754, 0.0121110966, 0.0122755558, 0.0123585533, 0.0123851941", \
                        "0.0116139355, 0.0116590724, 0.0118407968, 0.0120542948, 0.0121866071, 0.0123439171, 0.0123786502", \
                        "0.0116285641, 0.0116818808, 0.0117705175, 0.0119325671, 0.0121456193, 0.0123283220, 0.0124254955");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "P";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0103452083, 0.0103428979, 0.0103244756, 0.0102607746, 0.0100043655, 0.0093750264, 0.0077809428", \
                        "0.0103075679, 0.0103085890, 0.0102975928, 0.0102256245, 0.0100028359, 0.0093882594, 0.0077966408", \
                        "0.0102624246, 0.0102674593, 0.0102629717, 0.0102050741, 0.0099801899, 0.0093607470, 0.0077707924", \
                        "0.0102117170, 0.0102194737, 0.0102217854, 0.0101805392, 0.0099733746, 0.0093447628, 0.0077650733", \
                        "0.0101713387, 0.0101768843, 0.0101830386, 0.0101546372, 0.0099727045, 0.0093782015, 0.0078210208", \
                        "0.0101564649, 0.0101579348, 0.0101689789, 0.0101586482, 0.0100219121, 0.0094862722, 0.0079787235", \
                        "0.0101491748, 0.0101595157, 0.0101738601, 0.0101862814, 0.0101244900, 0.0097075142, 0.0083164781");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0011904135, 0.0012047767, 0.0012354379, 0.0012840464, 0.0013674509, 0.0014600732, 0.0015406349", \
                        "0.0011516334, 0.0011700065, 0.0012002358, 0.0012594026, 0.0013251117, 0.0013915840, 0.0014696392", \
                        "0.0011030736, 0.0011225780, 0.0011577933, 0.0012111488, 0.0012851824, 0.0013643810, 0.0014467015", \
                        "0.0010453318, 0.0010661101, 0.0011071239, 0.0011671311, 0.0012515454, 0.0013351825, 0.0014171208", \
                        "0.0009795361, 0.0010039291, 0.0010485900, 0.0011176476, 0.0012051675, 0.0013030743, 0.0013943351", \
                        "0.0009057362, 0.0009338526, 0.0009753028, 0.0010526323, 0.0011590677, 0.0012712566, 0.0013748080", \
                        "0.0009263090, 0.0009375121, 0.0009638704, 0.0010178006, 0.0011105568, 0.0012298763, 0.0013467152");
                }
            }
        }
    }
}
