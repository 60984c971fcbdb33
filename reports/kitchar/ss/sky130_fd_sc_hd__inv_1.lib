/* sky130_fd_sc_hd__inv_1__ss_100C_1v60, written by python -m itty_carry.kitchar from build/kitchar/ss/sky130_fd_sc_hd__inv_1.json */
library ("sky130_fd_sc_hd__inv_1__ss_100C_1v60") {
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
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0077300560;
        leakage_power () {
            when : "!A";
            value : 0.0091116960;
        }
        leakage_power () {
            when : "A";
            value : 0.0063484160;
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
            capacitance : 0.0023709906;
            rise_capacitance : 0.0023701063;
            fall_capacitance : 0.0023718750;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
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
                    values("0.0349818000, 0.0421581000, 0.0580598000, 0.0935689000, 0.1741170000, 0.3594660000, 0.7869370000", \
                        "0.0403449000, 0.0475387000, 0.0636193000, 0.0995223000, 0.1805050000, 0.3649320000, 0.7918900000", \
                        "0.0545480000, 0.0615850000, 0.0775448000, 0.1136100000, 0.1951160000, 0.3807510000, 0.8080810000", \
                        "0.0862543000, 0.0951005000, 0.1116000000, 0.1473530000, 0.2290130000, 0.4154640000, 0.8431760000", \
                        "0.1387890000, 0.1537830000, 0.1810990000, 0.2267400000, 0.3085230000, 0.4951270000, 0.9231470000", \
                        "0.2242790000, 0.2495750000, 0.2960220000, 0.3726800000, 0.4893780000, 0.6799620000, 1.1077700000", \
                        "0.3632350000, 0.4052550000, 0.4830280000, 0.6125060000, 0.8091450000, 1.0928800000, 1.5352400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0289653000, 0.0382857000, 0.0597367000, 0.1090668000, 0.2225620000, 0.4837190000, 1.0843160000", \
                        "0.0289762000, 0.0382971000, 0.0597278000, 0.1090527000, 0.2226140000, 0.4837640000, 1.0843220000", \
                        "0.0295590000, 0.0383330000, 0.0597810000, 0.1091100000, 0.2226390000, 0.4836870000, 1.0842710000", \
                        "0.0417990000, 0.0478230000, 0.0644230000, 0.1094950000, 0.2226450000, 0.4837380000, 1.0842810000", \
                        "0.0721880000, 0.0806130000, 0.0968530000, 0.1295340000, 0.2262850000, 0.4836490000, 1.0843100000", \
                        "0.1245320000, 0.1385440000, 0.1631800000, 0.2061700000, 0.2802870000, 0.4948900000, 1.0842900000", \
                        "0.2126600000, 0.2369100000, 0.2809700000, 0.3507600000, 0.4571000000, 0.6296000000, 1.1148500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0198959000, 0.0232719000, 0.0307897000, 0.0476450000, 0.0860592000, 0.1751030000, 0.3800450000", \
                        "0.0250050000, 0.0284503000, 0.0360982000, 0.0531679000, 0.0917110000, 0.1800320000, 0.3849680000", \
                        "0.0361576000, 0.0404896000, 0.0485979000, 0.0658112000, 0.1046720000, 0.1932830000, 0.3981400000", \
                        "0.0524454000, 0.0595153000, 0.0726226000, 0.0948296000, 0.1343870000, 0.2234950000, 0.4283450000", \
                        "0.0741480000, 0.0856125000, 0.1069710000, 0.1430620000, 0.1998040000, 0.2924760000, 0.4972750000", \
                        "0.0972115000, 0.1165010000, 0.1520430000, 0.2114490000, 0.3034300000, 0.4411700000, 0.6564850000", \
                        "0.1063740000, 0.1385670000, 0.1979660000, 0.2967020000, 0.4483130000, 0.6713890000, 0.9961530000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0130258000, 0.0172450000, 0.0270109000, 0.0494754000, 0.1011665000, 0.2200200000, 0.4928670000", \
                        "0.0130719000, 0.0172884000, 0.0269977000, 0.0494660000, 0.1011302000, 0.2200980000, 0.4927880000", \
                        "0.0180529000, 0.0210492000, 0.0287756000, 0.0496560000, 0.1011250000, 0.2199020000, 0.4928940000", \
                        "0.0305100000, 0.0349820000, 0.0430930000, 0.0591150000, 0.1036140000, 0.2201090000, 0.4928000000", \
                        "0.0539190000, 0.0598210000, 0.0723720000, 0.0941380000, 0.1300580000, 0.2267600000, 0.4927910000", \
                        "0.0953060000, 0.1059430000, 0.1245220000, 0.1568980000, 0.2088120000, 0.2936070000, 0.5114480000", \
                        "0.1727300000, 0.1899300000, 0.2208600000, 0.2715700000, 0.3507200000, 0.4747400000, 0.6722800000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0056254340, 0.0056933005, 0.0057349296, 0.0061637647, 0.0063459860, 0.0089311084, 0.0064678451", \
                        "0.0054467314, 0.0055085860, 0.0055595877, 0.0058988444, 0.0059038124, 0.0047515516, 0.0027967189", \
                        "0.0052433475, 0.0052912578, 0.0053721253, 0.0056644415, 0.0056471769, 0.0047628442, 0.0030441870", \
                        "0.0051983219, 0.0051606751, 0.0053395693, 0.0053454637, 0.0053428027, 0.0048806656, 0.0033298919", \
                        "0.0051905963, 0.0051982328, 0.0052453649, 0.0052927966, 0.0052729130, 0.0049322865, 0.0035269707", \
                        "0.0053427898, 0.0053554759, 0.0053245994, 0.0053234455, 0.0052968247, 0.0050498134, 0.0038218602", \
                        "0.0058248054, 0.0058084646, 0.0057309410, 0.0056333556, 0.0055410801, 0.0053493320, 0.0044246542");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0002278965, -0.0001787433, -0.0000964013, -0.0003213992, -0.0008136568, -0.0032570961, -0.0020866341", \
                        "-0.0004030917, -0.0003186312, -0.0001868774, -0.0003215804, -0.0003684224, 0.0001259335, 0.0003361779", \
                        "-0.0005625070, -0.0004805185, -0.0003433966, -0.0003549339, -0.0002689593, -0.0000298862, 0.0001148451", \
                        "-0.0007443182, -0.0006951612, -0.0006255997, -0.0004179302, -0.0002444745, -0.0001363271, -0.0000356661", \
                        "-0.0008456698, -0.0007870362, -0.0007575656, -0.0006165450, -0.0004483252, -0.0002657892, -0.0001410669", \
                        "-0.0007298431, -0.0007388104, -0.0007221663, -0.0006877363, -0.0005849412, -0.0004152049, -0.0002536055", \
                        "-0.0002029153, -0.0002729663, -0.0003505668, -0.0004400603, -0.0004996453, -0.0004591340, -0.0003434365");
                }
            }
        }
    }
}
