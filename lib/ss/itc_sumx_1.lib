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
            capacitance : 0.0030650094;
            rise_capacitance : 0.0030476937;
            fall_capacitance : 0.0030823250;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0028371500;
            rise_capacitance : 0.0028400187;
            fall_capacitance : 0.0028342812;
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
                        "0.3119820000, 0.3373890000, 0.3948860000, 0.5247710000, 0.8252380000, 1.5147700000, 3.0958900000", \
                        "0.4532620000, 0.4836330000, 0.5473030000, 0.6801830000, 0.9819570000, 1.6723200000, 3.2547600000", \
                        "0.7019290000, 0.7480340000, 0.8410340000, 1.0174500000, 1.3424700000, 2.0335500000, 3.6172400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1782400000, 0.2110460000, 0.2861800000, 0.4580160000, 0.8521800000, 1.7576570000, 3.8646300000", \
                        "0.1783600000, 0.2111340000, 0.2861850000, 0.4580170000, 0.8521660000, 1.7576280000, 3.8646300000", \
                        "0.1783560000, 0.2111400000, 0.2861980000, 0.4580260000, 0.8521870000, 1.7552410000, 3.8646300000", \
                        "0.1782540000, 0.2111000000, 0.2861860000, 0.4580500000, 0.8522120000, 1.7552140000, 3.8646400000", \
                        "0.1778630000, 0.2109100000, 0.2861830000, 0.4581250000, 0.8381440000, 1.7552480000, 3.8646400000", \
                        "0.1908890000, 0.2186330000, 0.2845210000, 0.4455900000, 0.8382800000, 1.7552600000, 3.8646600000", \
                        "0.2957000000, 0.3284700000, 0.3980000000, 0.5404000000, 0.8796000000, 1.7559000000, 3.8646900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.4359390000, 0.4500840000, 0.4778450000, 0.5292580000, 0.6219390000, 0.8015090000, 1.3001000000", \
                        "0.4362780000, 0.4504550000, 0.4784030000, 0.5299610000, 0.6233980000, 0.7998790000, 1.3043600000", \
                        "0.4430330000, 0.4572020000, 0.4851780000, 0.5368710000, 0.6304830000, 0.8099070000, 1.3166700000", \
                        "0.4684000000, 0.4824630000, 0.5103240000, 0.5619820000, 0.6557410000, 0.8358690000, 1.3450100000", \
                        "0.5381700000, 0.5521470000, 0.5797630000, 0.6312950000, 0.7251760000, 0.9055340000, 1.4097600000", \
                        "0.7077880000, 0.7215650000, 0.7490260000, 0.8004960000, 0.8945710000, 1.0752300000, 1.5590600000", \
                        "1.0667100000, 1.0818800000, 1.1116300000, 1.1661900000, 1.2644800000, 1.4481100000, 1.9047100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0942360000, 0.1032940000, 0.1228650000, 0.1645700000, 0.2546920000, 0.4603170000, 1.6940670000", \
                        "0.0942420000, 0.1033060000, 0.1228850000, 0.1645990000, 0.2546900000, 0.4604830000, 1.6940480000", \
                        "0.0942730000, 0.1033430000, 0.1229000000, 0.1646170000, 0.2547020000, 0.4604100000, 1.6940370000", \
                        "0.0944000000, 0.1034770000, 0.1229630000, 0.1647900000, 0.2549010000, 0.4604430000, 1.6940570000", \
                        "0.0948570000, 0.1040140000, 0.1236310000, 0.1652240000, 0.2550530000, 0.4603620000, 1.6940600000", \
                        "0.0955800000, 0.1048600000, 0.1248000000, 0.1657500000, 0.2552400000, 0.4602400000, 1.6940600000", \
                        "0.1140000000, 0.1219300000, 0.1400000000, 0.1792600000, 0.2659300000, 0.4661200000, 1.7014600000");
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
                        "0.3363250000, 0.3616450000, 0.4189800000, 0.5491870000, 0.8458370000, 1.5246900000, 3.0884500000", \
                        "0.4890930000, 0.5170480000, 0.5768320000, 0.7072140000, 1.0041000000, 1.6834700000, 3.2425200000", \
                        "0.7578750000, 0.7988490000, 0.8836790000, 1.0498800000, 1.3648200000, 2.0453300000, 3.6053500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1786390000, 0.2112850000, 0.2862410000, 0.4580170000, 0.8521750000, 1.7552420000, 3.8646400000", \
                        "0.1787470000, 0.2113560000, 0.2862400000, 0.4580160000, 0.8521760000, 1.7552200000, 3.8646400000", \
                        "0.1787520000, 0.2113630000, 0.2862480000, 0.4580290000, 0.8521890000, 1.7552290000, 3.8646400000", \
                        "0.1787740000, 0.2113810000, 0.2862900000, 0.4580600000, 0.8522070000, 1.7576280000, 3.8646400000", \
                        "0.1793310000, 0.2117300000, 0.2863830000, 0.4581890000, 0.8522500000, 1.7576650000, 3.8646400000", \
                        "0.2055630000, 0.2340440000, 0.3014950000, 0.4627400000, 0.8522800000, 1.7576400000, 3.8394400000", \
                        "0.3085800000, 0.3405300000, 0.4086300000, 0.5501700000, 0.8904000000, 1.7580800000, 3.8394300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.4462750000, 0.4602840000, 0.4879390000, 0.5394250000, 0.6325850000, 0.8126110000, 1.3086300000", \
                        "0.4499930000, 0.4639970000, 0.4917450000, 0.5432700000, 0.6369350000, 0.8146250000, 1.3133400000", \
                        "0.4613020000, 0.4753110000, 0.5030910000, 0.5547210000, 0.6486150000, 0.8285430000, 1.3257000000", \
                        "0.4908170000, 0.5047800000, 0.5325370000, 0.5841860000, 0.6781880000, 0.8588100000, 1.3520700000", \
                        "0.5575200000, 0.5714450000, 0.5991040000, 0.6507570000, 0.7448700000, 0.9255450000, 1.4097900000", \
                        "0.7081360000, 0.7219760000, 0.7495800000, 0.8012500000, 0.8955690000, 1.0765000000, 1.5424800000", \
                        "1.0213800000, 1.0365200000, 1.0661800000, 1.1211100000, 1.2195400000, 1.4036000000, 1.8470200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0942220000, 0.1032580000, 0.1227690000, 0.1643310000, 0.2542780000, 0.4600900000, 1.6940290000", \
                        "0.0942280000, 0.1032670000, 0.1227810000, 0.1643310000, 0.2543270000, 0.4600820000, 1.6940520000", \
                        "0.0942540000, 0.1032910000, 0.1228210000, 0.1643620000, 0.2543920000, 0.4600560000, 1.6940610000", \
                        "0.0943250000, 0.1034230000, 0.1228990000, 0.1644440000, 0.2544380000, 0.4601350000, 1.6940470000", \
                        "0.0947640000, 0.1041380000, 0.1236730000, 0.1650360000, 0.2546930000, 0.4600700000, 1.6940630000", \
                        "0.0954300000, 0.1045400000, 0.1244500000, 0.1653100000, 0.2548300000, 0.4598900000, 1.6940400000", \
                        "0.1085000000, 0.1172200000, 0.1366300000, 0.1774900000, 0.2646500000, 0.4654700000, 1.7015100000");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0064781002, 0.0065575881, 0.0066155595, 0.0065293068, 0.0062897761, 0.0057771505, 0.0067916962", \
                        "0.0064951255, 0.0065746620, 0.0066314383, 0.0065676354, 0.0062538717, 0.0057449451, 0.0068502764", \
                        "0.0064912848, 0.0065627710, 0.0066192004, 0.0065661416, 0.0063019721, 0.0079741116, 0.0068212128", \
                        "0.0063865798, 0.0064435306, 0.0064939742, 0.0064718367, 0.0062444913, 0.0079484197, 0.0068102211", \
                        "0.0063069004, 0.0063402960, 0.0063658800, 0.0063586381, 0.0083401362, 0.0079481961, 0.0068382100", \
                        "0.0084616978, 0.0084734218, 0.0084850672, 0.0084697049, 0.0083698209, 0.0079988655, 0.0069329684", \
                        "0.0084858366, 0.0085038591, 0.0085330795, 0.0085515265, 0.0084873744, 0.0081572583, 0.0071488182");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0079196086, 0.0099135671, 0.0119049530, 0.0125343922, 0.0125998690, 0.0125655174, 0.0020402433", \
                        "0.0080455415, 0.0099440825, 0.0118292840, 0.0124117000, 0.0125122433, 0.0124616566, 0.0019867536", \
                        "0.0082532081, 0.0100162825, 0.0117292434, 0.0122636231, 0.0123438345, 0.0123394689, 0.0019717791", \
                        "0.0086164447, 0.0101798539, 0.0116541158, 0.0121173627, 0.0122048849, 0.0121957575, 0.0019603418", \
                        "0.0093437591, 0.0105707545, 0.0116430457, 0.0120071091, 0.0121076044, 0.0121109532, 0.0019456476", \
                        "0.0104943003, 0.0111598516, 0.0116699843, 0.0118622831, 0.0120388643, 0.0120742753, 0.0019250302", \
                        "0.0114118274, 0.0115240347, 0.0116432216, 0.0117728208, 0.0119510018, 0.0120965672, 0.0018985488");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0095922689, 0.0096816956, 0.0097859866, 0.0098490535, 0.0097343448, 0.0058403336, 0.0046897843", \
                        "0.0095806435, 0.0096678717, 0.0097725110, 0.0098205049, 0.0097350363, 0.0057879431, 0.0046364091", \
                        "0.0095863100, 0.0096671583, 0.0097644723, 0.0098138758, 0.0097175489, 0.0057048261, 0.0045551792", \
                        "0.0096354520, 0.0097001949, 0.0097785751, 0.0098193752, 0.0097223914, 0.0093252063, 0.0045633964", \
                        "0.0097878388, 0.0098172621, 0.0098547634, 0.0098608827, 0.0097491127, 0.0093599259, 0.0045966894", \
                        "0.0100065174, 0.0100109763, 0.0100177907, 0.0099850515, 0.0098570334, 0.0094693121, 0.0084576767", \
                        "0.0101063837, 0.0101173047, 0.0101346203, 0.0101324902, 0.0100440893, 0.0096965513, 0.0087232370");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0074663086, 0.0096038405, 0.0117401082, 0.0124437186, 0.0125894774, 0.0126620126, 0.0015442391", \
                        "0.0075651938, 0.0096365713, 0.0117053659, 0.0123683243, 0.0125513836, 0.0126120155, 0.0014743309", \
                        "0.0077428586, 0.0097137788, 0.0116543432, 0.0122786429, 0.0124348230, 0.0125229401, 0.0014501372", \
                        "0.0081046880, 0.0099458561, 0.0116327005, 0.0121841689, 0.0123447822, 0.0124167682, 0.0014205672", \
                        "0.0090532297, 0.0104544382, 0.0116905940, 0.0121071008, 0.0122759705, 0.0123588049, 0.0013977650", \
                        "0.0105682415, 0.0112372119, 0.0117634638, 0.0119849739, 0.0122266417, 0.0123158547, 0.0013776405", \
                        "0.0115352320, 0.0116359026, 0.0117633318, 0.0119324589, 0.0121456364, 0.0123286823, 0.0013499391");
                }
            }
        }
    }
}
