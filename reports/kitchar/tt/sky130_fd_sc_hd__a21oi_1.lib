/* sky130_fd_sc_hd__a21oi_1__tt_025C_1v80, written by python -m itty_carry.kitchar from build/kitchar/tt/sky130_fd_sc_hd__a21oi_1.json */
library ("sky130_fd_sc_hd__a21oi_1__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__a21oi_1") {
        area : 5.0048000000;
        cell_leakage_power : 0.0074705355;
        leakage_power () {
            when : "!A1&!A2&!B1";
            value : 0.0067778100;
        }
        leakage_power () {
            when : "!A1&!A2&B1";
            value : 0.0059480100;
        }
        leakage_power () {
            when : "!A1&A2&!B1";
            value : 0.0068885820;
        }
        leakage_power () {
            when : "!A1&A2&B1";
            value : 0.0059480100;
        }
        leakage_power () {
            when : "A1&!A2&!B1";
            value : 0.0119003220;
        }
        leakage_power () {
            when : "A1&!A2&B1";
            value : 0.0059479740;
        }
        leakage_power () {
            when : "A1&A2&!B1";
            value : 0.0104061060;
        }
        leakage_power () {
            when : "A1&A2&B1";
            value : 0.0059474700;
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
            capacitance : 0.0026091583;
            rise_capacitance : 0.0025963944;
            fall_capacitance : 0.0026219222;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0023630778;
            rise_capacitance : 0.0023633667;
            fall_capacitance : 0.0023627889;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0025650833;
            rise_capacitance : 0.0025648611;
            fall_capacitance : 0.0025653056;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A1&!B1)|(!A2&!B1))";
            max_capacitance : 0.0741677000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0745551000, 0.0852856000, 0.1091240000, 0.1622690000, 0.2826120000, 0.5588710000, 1.1932300000", \
                        "0.0785108000, 0.0892913000, 0.1134290000, 0.1672610000, 0.2883400000, 0.5644230000, 1.1991000000", \
                        "0.0907503000, 0.1012950000, 0.1252250000, 0.1792730000, 0.3011850000, 0.5781290000, 1.2131800000", \
                        "0.1196690000, 0.1300010000, 0.1534460000, 0.2069890000, 0.3290410000, 0.6071180000, 1.2429700000", \
                        "0.1727750000, 0.1858600000, 0.2133040000, 0.2687640000, 0.3901440000, 0.6681740000, 1.3048400000", \
                        "0.2598350000, 0.2794320000, 0.3185160000, 0.3922190000, 0.5294920000, 0.8082060000, 1.4451700000", \
                        "0.3961530000, 0.4281690000, 0.4911420000, 0.6044280000, 0.7960580000, 1.1262200000, 1.7695200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0520640000, 0.0656525000, 0.0968889000, 0.1686040000, 0.3332760000, 0.7118180000, 1.5824730000", \
                        "0.0521251000, 0.0656900000, 0.0969030000, 0.1686060000, 0.3332750000, 0.7117860000, 1.5824650000", \
                        "0.0522250000, 0.0657420000, 0.0969330000, 0.1686030000, 0.3333130000, 0.7118750000, 1.5824620000", \
                        "0.0540530000, 0.0668090000, 0.0973250000, 0.1686340000, 0.3332810000, 0.7118530000, 1.5824740000", \
                        "0.0709410000, 0.0833890000, 0.1097700000, 0.1748630000, 0.3336930000, 0.7118760000, 1.5824750000", \
                        "0.1090650000, 0.1233630000, 0.1538690000, 0.2171750000, 0.3573590000, 0.7147500000, 1.5824600000", \
                        "0.1893900000, 0.2078300000, 0.2462300000, 0.3208300000, 0.4675300000, 0.7824200000, 1.5925400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0303039000, 0.0344960000, 0.0436042000, 0.0632997000, 0.1066640000, 0.2054160000, 0.4304700000", \
                        "0.0345269000, 0.0387082000, 0.0478299000, 0.0676018000, 0.1110700000, 0.2094040000, 0.4344700000", \
                        "0.0452617000, 0.0492049000, 0.0581328000, 0.0778985000, 0.1215530000, 0.2197420000, 0.4448170000", \
                        "0.0637323000, 0.0694370000, 0.0809636000, 0.1025440000, 0.1460060000, 0.2444970000, 0.4695860000", \
                        "0.0855163000, 0.0942119000, 0.1114880000, 0.1443960000, 0.2011620000, 0.3016170000, 0.5265030000", \
                        "0.1025870000, 0.1160520000, 0.1427180000, 0.1934190000, 0.2807280000, 0.4231580000, 0.6586210000", \
                        "0.0926710000, 0.1128440000, 0.1540250000, 0.2317000000, 0.3671170000, 0.5872260000, 0.9308310000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0264499000, 0.0311503000, 0.0418806000, 0.0663739000, 0.1229374000, 0.2534090000, 0.5533720000", \
                        "0.0260606000, 0.0308886000, 0.0417456000, 0.0663878000, 0.1229230000, 0.2534470000, 0.5533000000", \
                        "0.0275068000, 0.0318194000, 0.0419110000, 0.0662410000, 0.1230440000, 0.2532520000, 0.5533700000", \
                        "0.0394220000, 0.0440760000, 0.0532010000, 0.0728950000, 0.1243120000, 0.2535220000, 0.5533380000", \
                        "0.0627640000, 0.0687990000, 0.0815930000, 0.1062660000, 0.1497050000, 0.2605260000, 0.5533700000", \
                        "0.1018310000, 0.1116020000, 0.1313310000, 0.1661060000, 0.2259000000, 0.3293910000, 0.5748230000", \
                        "0.1698900000, 0.1857700000, 0.2167600000, 0.2715500000, 0.3611100000, 0.5051900000, 0.7450500000");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0925897000, 0.1027840000, 0.1259120000, 0.1784460000, 0.2979700000, 0.5741870000, 1.2085600000", \
                        "0.0976281000, 0.1079070000, 0.1312210000, 0.1840540000, 0.3043390000, 0.5794380000, 1.2138700000", \
                        "0.1106720000, 0.1209500000, 0.1443430000, 0.1974010000, 0.3181100000, 0.5940720000, 1.2286500000", \
                        "0.1398760000, 0.1501250000, 0.1734550000, 0.2265050000, 0.3474770000, 0.6242140000, 1.2590800000", \
                        "0.1984890000, 0.2102240000, 0.2356980000, 0.2890690000, 0.4099970000, 0.6868460000, 1.3220700000", \
                        "0.2993790000, 0.3158310000, 0.3502870000, 0.4183830000, 0.5508320000, 0.8283480000, 1.4640000000", \
                        "0.4621040000, 0.4884460000, 0.5420990000, 0.6440380000, 0.8253990000, 1.1486400000, 1.7898300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0681518000, 0.0818614000, 0.1132850000, 0.1852640000, 0.3502970000, 0.7291950000, 1.6003250000", \
                        "0.0681690000, 0.0818730000, 0.1132910000, 0.1852740000, 0.3502980000, 0.7292670000, 1.6003190000", \
                        "0.0682040000, 0.0818980000, 0.1133110000, 0.1852960000, 0.3503320000, 0.7292990000, 1.6003120000", \
                        "0.0687850000, 0.0823010000, 0.1135210000, 0.1853800000, 0.3503950000, 0.7292610000, 1.6003230000", \
                        "0.0824550000, 0.0946440000, 0.1228140000, 0.1895410000, 0.3505370000, 0.7292970000, 1.6003320000", \
                        "0.1205960000, 0.1343580000, 0.1645190000, 0.2275920000, 0.3712810000, 0.7315100000, 1.6003300000", \
                        "0.2013000000, 0.2196000000, 0.2566400000, 0.3307000000, 0.4775200000, 0.7955400000, 1.6095000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0337037000, 0.0378737000, 0.0469552000, 0.0666536000, 0.1100260000, 0.2086380000, 0.4336880000", \
                        "0.0379776000, 0.0421481000, 0.0512540000, 0.0710342000, 0.1143750000, 0.2124420000, 0.4374960000", \
                        "0.0472083000, 0.0512927000, 0.0603224000, 0.0801290000, 0.1238260000, 0.2226450000, 0.4477080000", \
                        "0.0640633000, 0.0690454000, 0.0795576000, 0.1006780000, 0.1446570000, 0.2433810000, 0.4685400000", \
                        "0.0873462000, 0.0946555000, 0.1091620000, 0.1374540000, 0.1897690000, 0.2913310000, 0.5169770000", \
                        "0.1088160000, 0.1206340000, 0.1435050000, 0.1871380000, 0.2629950000, 0.3912120000, 0.6274120000", \
                        "0.1061180000, 0.1244120000, 0.1616050000, 0.2313710000, 0.3512440000, 0.5441360000, 0.8519300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0262381000, 0.0309813000, 0.0417693000, 0.0663650000, 0.1229258000, 0.2535010000, 0.5533720000", \
                        "0.0260775000, 0.0308741000, 0.0416854000, 0.0663811000, 0.1229581000, 0.2533130000, 0.5533490000", \
                        "0.0268030000, 0.0314236000, 0.0419260000, 0.0663480000, 0.1230650000, 0.2534030000, 0.5533760000", \
                        "0.0345970000, 0.0389230000, 0.0482210000, 0.0702120000, 0.1240600000, 0.2535040000, 0.5533540000", \
                        "0.0535510000, 0.0588080000, 0.0698170000, 0.0916520000, 0.1395020000, 0.2579000000, 0.5532390000", \
                        "0.0890460000, 0.0961920000, 0.1109400000, 0.1398070000, 0.1929660000, 0.3013250000, 0.5672080000", \
                        "0.1532000000, 0.1646200000, 0.1871300000, 0.2289300000, 0.3014600000, 0.4285300000, 0.6765100000");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0718010000, 0.0823764000, 0.1061560000, 0.1595480000, 0.2799990000, 0.5565550000, 1.1911600000", \
                        "0.0751003000, 0.0856849000, 0.1095970000, 0.1633620000, 0.2846420000, 0.5603750000, 1.1953200000", \
                        "0.0858886000, 0.0963549000, 0.1201010000, 0.1739010000, 0.2957080000, 0.5726410000, 1.2080200000", \
                        "0.1146200000, 0.1248330000, 0.1481750000, 0.2014910000, 0.3230970000, 0.6008570000, 1.2369200000", \
                        "0.1753220000, 0.1886300000, 0.2158630000, 0.2692960000, 0.3899210000, 0.6671090000, 1.3033700000", \
                        "0.2737360000, 0.2939400000, 0.3352410000, 0.4131380000, 0.5489730000, 0.8240250000, 1.4588500000", \
                        "0.4376440000, 0.4676190000, 0.5295370000, 0.6475150000, 0.8537250000, 1.1912100000, 1.8232400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0680027000, 0.0817728000, 0.1132500000, 0.1852500000, 0.3503010000, 0.7292680000, 1.6003320000", \
                        "0.0679420000, 0.0817408000, 0.1132521000, 0.1852630000, 0.3502920000, 0.7292070000, 1.6003220000", \
                        "0.0676870000, 0.0815810000, 0.1132230000, 0.1852710000, 0.3503320000, 0.7292930000, 1.6003100000", \
                        "0.0706800000, 0.0831940000, 0.1131230000, 0.1852140000, 0.3503390000, 0.7293030000, 1.6003290000", \
                        "0.0980030000, 0.1097980000, 0.1334240000, 0.1939530000, 0.3503920000, 0.7292950000, 1.6003340000", \
                        "0.1479730000, 0.1636280000, 0.1974130000, 0.2591460000, 0.3862170000, 0.7318200000, 1.6003000000", \
                        "0.2278700000, 0.2532300000, 0.3031400000, 0.3933100000, 0.5466200000, 0.8329200000, 1.6106000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0155436000, 0.0177874000, 0.0227737000, 0.0339121000, 0.0593136000, 0.1180380000, 0.2528390000", \
                        "0.0203026000, 0.0225985000, 0.0276731000, 0.0389686000, 0.0643964000, 0.1229700000, 0.2576670000", \
                        "0.0281145000, 0.0316727000, 0.0383985000, 0.0504091000, 0.0760926000, 0.1343310000, 0.2691780000", \
                        "0.0370592000, 0.0426980000, 0.0534731000, 0.0722220000, 0.1025890000, 0.1613210000, 0.2959740000", \
                        "0.0441143000, 0.0531376000, 0.0701669000, 0.1000530000, 0.1480900000, 0.2224840000, 0.3573780000", \
                        "0.0383417000, 0.0529102000, 0.0802379000, 0.1276950000, 0.2043740000, 0.3216610000, 0.4980220000", \
                        "-0.0082831700, 0.0141133000, 0.0580343000, 0.1339120000, 0.2565920000, 0.4433630000, 0.7208000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0130414000, 0.0161819000, 0.0230305000, 0.0380005000, 0.0717249000, 0.1488522000, 0.3259840000", \
                        "0.0138802000, 0.0166557000, 0.0230892000, 0.0380630000, 0.0718610000, 0.1490442000, 0.3259210000", \
                        "0.0214155000, 0.0232960000, 0.0276954000, 0.0400621000, 0.0717150000, 0.1488730000, 0.3259780000", \
                        "0.0368570000, 0.0392190000, 0.0445260000, 0.0554330000, 0.0802310000, 0.1500500000, 0.3257600000", \
                        "0.0641240000, 0.0674880000, 0.0751820000, 0.0900610000, 0.1180870000, 0.1716620000, 0.3281240000", \
                        "0.1123830000, 0.1166420000, 0.1282160000, 0.1505590000, 0.1907270000, 0.2588580000, 0.3831350000", \
                        "0.1981000000, 0.2056600000, 0.2229400000, 0.2571700000, 0.3189400000, 0.4211000000, 0.5849500000");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0109221572, 0.0110111418, 0.0111158697, 0.0105737178, 0.0110876895, 0.0102624688, 0.0081929198", \
                        "0.0106535811, 0.0107520387, 0.0109309708, 0.0111249699, 0.0110113440, 0.0103316548, 0.0081868682", \
                        "0.0103797039, 0.0105184628, 0.0105568953, 0.0107225051, 0.0107471541, 0.0101395810, 0.0081259488", \
                        "0.0102546074, 0.0102627527, 0.0104378343, 0.0104958794, 0.0105349345, 0.0100106134, 0.0081137442", \
                        "0.0101376928, 0.0101690083, 0.0102369972, 0.0103123113, 0.0103440423, 0.0099330032, 0.0081991164", \
                        "0.0101327976, 0.0102186043, 0.0101934048, 0.0102713030, 0.0102398243, 0.0100032257, 0.0083762525", \
                        "0.0104667383, 0.0104877573, 0.0104153611, 0.0104064051, 0.0103855115, 0.0102233078, 0.0091099976");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0020096067, 0.0020113052, 0.0020819130, 0.0023979430, 0.0022038417, 0.0023169668, 0.0024397829", \
                        "0.0018703286, 0.0018847411, 0.0019021835, 0.0021176409, 0.0020820496, 0.0021658878, 0.0022526566", \
                        "0.0016954058, 0.0016166693, 0.0018117535, 0.0019341763, 0.0019806686, 0.0020538027, 0.0021698653", \
                        "0.0014686066, 0.0015096698, 0.0015014416, 0.0016867233, 0.0018403447, 0.0019874402, 0.0021146345", \
                        "0.0013227725, 0.0013430471, 0.0013874465, 0.0015120248, 0.0016908632, 0.0018870263, 0.0020551118", \
                        "0.0014765422, 0.0014647930, 0.0014988174, 0.0015037061, 0.0016540311, 0.0017726484, 0.0020476736", \
                        "0.0025339073, 0.0024614673, 0.0023794237, 0.0022152169, 0.0020661379, 0.0020268485, 0.0020578032");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0133210142, 0.0133334480, 0.0133367923, 0.0127084199, 0.0130771987, 0.0122415180, 0.0101475039", \
                        "0.0131844749, 0.0132078987, 0.0132634196, 0.0133029898, 0.0130784604, 0.0122672810, 0.0100920827", \
                        "0.0130085480, 0.0131074782, 0.0130448518, 0.0130583448, 0.0129203284, 0.0121794688, 0.0101109081", \
                        "0.0129018784, 0.0128939071, 0.0130501882, 0.0130127662, 0.0128862971, 0.0121813453, 0.0101687791", \
                        "0.0128472981, 0.0128851554, 0.0129120474, 0.0129482636, 0.0128803134, 0.0122966641, 0.0103860234", \
                        "0.0128506817, 0.0129158542, 0.0128984145, 0.0129700935, 0.0128972900, 0.0125659974, 0.0107592055", \
                        "0.0130735774, 0.0131161104, 0.0130771673, 0.0131065888, 0.0131073158, 0.0129135774, 0.0116972008");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0019854732, 0.0020260051, 0.0020325507, 0.0024595321, 0.0021774350, 0.0022935040, 0.0024143233", \
                        "0.0018155411, 0.0018881350, 0.0018939196, 0.0022343967, 0.0020540644, 0.0021385807, 0.0022249840", \
                        "0.0017679024, 0.0016636561, 0.0018687524, 0.0019665679, 0.0019730849, 0.0020225625, 0.0021395823", \
                        "0.0015757020, 0.0016289489, 0.0015887522, 0.0017419775, 0.0018728343, 0.0019780308, 0.0020935564", \
                        "0.0014110908, 0.0014352785, 0.0014738615, 0.0016039948, 0.0017418152, 0.0019029545, 0.0020480659", \
                        "0.0014400491, 0.0014405237, 0.0014705458, 0.0015130599, 0.0016893002, 0.0017958854, 0.0020563903", \
                        "0.0020142649, 0.0019845161, 0.0019606703, 0.0018979019, 0.0018699752, 0.0019325478, 0.0020110969");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "!A1&!A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0079757676, 0.0080753057, 0.0082105789, 0.0081035464, 0.0084348907, 0.0084612504, 0.0082846682", \
                        "0.0077206009, 0.0078087292, 0.0079923659, 0.0079742012, 0.0082963168, 0.0083876075, 0.0082953365", \
                        "0.0075104368, 0.0076474879, 0.0076373131, 0.0077838579, 0.0080795436, 0.0081085605, 0.0080589199", \
                        "0.0074604596, 0.0074591861, 0.0076281311, 0.0076664363, 0.0078359182, 0.0080015800, 0.0080419141", \
                        "0.0075805526, 0.0075775106, 0.0076012132, 0.0075996425, 0.0076854024, 0.0078152935, 0.0078913659", \
                        "0.0080821450, 0.0080736714, 0.0079702447, 0.0079153640, 0.0077818770, 0.0078223829, 0.0077166662", \
                        "0.0095372277, 0.0094387444, 0.0092224211, 0.0089712913, 0.0086504229, 0.0083000204, 0.0080270518");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0003182841, -0.0002577157, -0.0001706960, 0.0001828445, -0.0000542680, -0.0000483806, -0.0000129444", \
                        "-0.0005239415, -0.0004129394, -0.0003172870, 0.0000635681, -0.0000978941, -0.0000215964, -0.0000092388", \
                        "-0.0007414014, -0.0007221896, -0.0004458823, -0.0001926498, -0.0001284291, -0.0000567334, -0.0000011796", \
                        "-0.0009830099, -0.0009227521, -0.0008129981, -0.0005418842, -0.0003042469, -0.0001119081, -0.0000135373", \
                        "-0.0010045713, -0.0009416794, -0.0009381606, -0.0007977945, -0.0005296664, -0.0002834168, -0.0000993133", \
                        "-0.0006185607, -0.0006684414, -0.0007089243, -0.0007522849, -0.0006452765, -0.0005021591, -0.0001775227", \
                        "0.0008978842, 0.0007292410, 0.0005020183, 0.0001705735, -0.0001326338, -0.0002650387, -0.0002545171");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "!A1&A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0079754438, 0.0080732736, 0.0082001508, 0.0080558394, 0.0081638517, 0.0074687998, 0.0053702427", \
                        "0.0077193919, 0.0078067734, 0.0079840705, 0.0079297634, 0.0080486543, 0.0074158859, 0.0054087817", \
                        "0.0075102765, 0.0076433187, 0.0076317482, 0.0077448222, 0.0078497308, 0.0072083076, 0.0052539898", \
                        "0.0074601376, 0.0074734205, 0.0076092457, 0.0076352467, 0.0076390743, 0.0071439216, 0.0053034688", \
                        "0.0075704401, 0.0075606735, 0.0075754646, 0.0075893621, 0.0075453050, 0.0070811075, 0.0053427781", \
                        "0.0080356716, 0.0080270900, 0.0079453534, 0.0078735717, 0.0077035151, 0.0073118837, 0.0055691562", \
                        "0.0093872272, 0.0092974825, 0.0091005157, 0.0088703917, 0.0085666093, 0.0080465418, 0.0065671500");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0002802184, -0.0002197352, -0.0001376185, 0.0001733131, -0.0000046712, -0.0000109048, 0.0000326936", \
                        "-0.0004459801, -0.0003792127, -0.0002659128, 0.0001189205, -0.0000197288, 0.0000613880, 0.0000716832", \
                        "-0.0006292832, -0.0006076288, -0.0003359091, -0.0000714379, -0.0000313918, 0.0000469595, 0.0001019726", \
                        "-0.0008807112, -0.0008019134, -0.0006939893, -0.0004021210, -0.0001648697, 0.0000215397, 0.0001139390", \
                        "-0.0009457435, -0.0008813316, -0.0008498382, -0.0006771966, -0.0003811705, -0.0001309715, 0.0000446666", \
                        "-0.0006217339, -0.0006633016, -0.0006841185, -0.0006948054, -0.0005377306, -0.0003217784, -0.0000237707", \
                        "0.0007941983, 0.0006372284, 0.0004325631, 0.0001336525, -0.0001199764, -0.0001855331, -0.0000783590");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "A1&!A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0109123964, 0.0109673000, 0.0110395432, 0.0108469652, 0.0109321353, 0.0102202381, 0.0081253822", \
                        "0.0106728840, 0.0107321597, 0.0108654434, 0.0107543342, 0.0108280318, 0.0101732414, 0.0081643311", \
                        "0.0104140690, 0.0105379130, 0.0105069131, 0.0105884038, 0.0106481162, 0.0099731768, 0.0080122435", \
                        "0.0102927089, 0.0103031107, 0.0104556473, 0.0104707683, 0.0104504417, 0.0099217117, 0.0080679267", \
                        "0.0103633798, 0.0103569271, 0.0103803165, 0.0104086421, 0.0103619132, 0.0098765057, 0.0081217707", \
                        "0.0107683500, 0.0107830668, 0.0107067991, 0.0106725222, 0.0105229339, 0.0101276620, 0.0083663124", \
                        "0.0120172916, 0.0119666219, 0.0118234165, 0.0116408864, 0.0113791345, 0.0108837288, 0.0093982947");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0002784091, -0.0002151452, -0.0001257967, 0.0001761922, -0.0000018214, -0.0000084866, 0.0000336305", \
                        "-0.0004346958, -0.0003578740, -0.0002577065, 0.0001243503, -0.0000198085, 0.0000614236, 0.0000727194", \
                        "-0.0006332433, -0.0006109372, -0.0003248637, -0.0000766152, -0.0000266481, 0.0000457215, 0.0001026115", \
                        "-0.0008870511, -0.0007939064, -0.0006938765, -0.0003993286, -0.0001594041, 0.0000237907, 0.0001141204", \
                        "-0.0009895767, -0.0009453990, -0.0008809587, -0.0006757504, -0.0003801151, -0.0001308114, 0.0000449769", \
                        "-0.0006168164, -0.0006451066, -0.0006905974, -0.0006911744, -0.0005415064, -0.0003909338, -0.0000239152", \
                        "0.0007325187, 0.0006125589, 0.0004080153, 0.0001306507, -0.0001188400, -0.0001854668, -0.0000885704");
                }
            }
        }
    }
}
