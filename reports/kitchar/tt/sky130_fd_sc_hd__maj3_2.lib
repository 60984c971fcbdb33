/* sky130_fd_sc_hd__maj3_2__tt_025C_1v80, written by python -m itty_carry.kitchar from build/kitchar/tt/sky130_fd_sc_hd__maj3_2.json */
library ("sky130_fd_sc_hd__maj3_2__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__maj3_2") {
        area : 11.2608000000;
        cell_leakage_power : 0.0257491800;
        leakage_power () {
            when : "!A&!B&!C";
            value : 0.0217278000;
        }
        leakage_power () {
            when : "!A&!B&C";
            value : 0.0266738400;
        }
        leakage_power () {
            when : "!A&B&!C";
            value : 0.0315867600;
        }
        leakage_power () {
            when : "!A&B&C";
            value : 0.0243523800;
        }
        leakage_power () {
            when : "A&!B&!C";
            value : 0.0217609200;
        }
        leakage_power () {
            when : "A&!B&C";
            value : 0.0289101600;
        }
        leakage_power () {
            when : "A&B&!C";
            value : 0.0266311800;
        }
        leakage_power () {
            when : "A&B&C";
            value : 0.0243504000;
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
            capacitance : 0.0033044139;
            rise_capacitance : 0.0033114889;
            fall_capacitance : 0.0032973389;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0033786444;
            rise_capacitance : 0.0033968333;
            fall_capacitance : 0.0033604556;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0041308778;
            rise_capacitance : 0.0041506611;
            fall_capacitance : 0.0041110944;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "((A&B)|(A&C)|(B&C))";
            max_capacitance : 0.1281840000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.1422180000, 0.1479100000, 0.1599630000, 0.1842480000, 0.2347910000, 0.3508780000, 0.6370660000", \
                        "0.1464720000, 0.1521680000, 0.1642610000, 0.1887000000, 0.2394190000, 0.3554970000, 0.6408780000", \
                        "0.1554840000, 0.1611780000, 0.1732700000, 0.1977280000, 0.2485170000, 0.3646580000, 0.6508770000", \
                        "0.1758510000, 0.1815520000, 0.1936410000, 0.2181240000, 0.2690060000, 0.3848910000, 0.6709200000", \
                        "0.2203250000, 0.2260170000, 0.2384580000, 0.2630420000, 0.3138450000, 0.4296040000, 0.7156870000", \
                        "0.2936940000, 0.2999030000, 0.3137340000, 0.3400550000, 0.3923610000, 0.5089240000, 0.7950760000", \
                        "0.3844750000, 0.3929350000, 0.4093490000, 0.4399800000, 0.4961780000, 0.6142650000, 0.9005520000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0314680000, 0.0359000000, 0.0461790000, 0.0701690000, 0.1292810000, 0.2842190000, 0.6876780000", \
                        "0.0314810000, 0.0359290000, 0.0462180000, 0.0702030000, 0.1293370000, 0.2842060000, 0.6875840000", \
                        "0.0315730000, 0.0360210000, 0.0463440000, 0.0702610000, 0.1293220000, 0.2843100000, 0.6876270000", \
                        "0.0321640000, 0.0364620000, 0.0466560000, 0.0704700000, 0.1297790000, 0.2843490000, 0.6876340000", \
                        "0.0351430000, 0.0384250000, 0.0492570000, 0.0725940000, 0.1303330000, 0.2842760000, 0.6876270000", \
                        "0.0439300000, 0.0465010000, 0.0557960000, 0.0780920000, 0.1349530000, 0.2865730000, 0.6879600000", \
                        "0.0546400000, 0.0614900000, 0.0710600000, 0.0926300000, 0.1453800000, 0.2914900000, 0.6893700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.2790920000, 0.2858820000, 0.2995830000, 0.3241410000, 0.3659340000, 0.4410290000, 0.5835140000", \
                        "0.2845750000, 0.2913700000, 0.3051200000, 0.3299810000, 0.3717820000, 0.4464460000, 0.5882700000", \
                        "0.2968990000, 0.3036880000, 0.3174390000, 0.3423590000, 0.3847050000, 0.4589640000, 0.6011940000", \
                        "0.3228120000, 0.3295750000, 0.3433090000, 0.3682810000, 0.4108290000, 0.4851430000, 0.6278720000", \
                        "0.3812030000, 0.3880010000, 0.4017950000, 0.4265680000, 0.4693450000, 0.5436460000, 0.6863760000", \
                        "0.5129060000, 0.5197350000, 0.5340360000, 0.5595400000, 0.6025370000, 0.6772520000, 0.8201690000", \
                        "0.7550620000, 0.7629200000, 0.7794600000, 0.8090420000, 0.8580210000, 0.9393580000, 1.0881000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0439180000, 0.0476460000, 0.0555250000, 0.0732290000, 0.1073060000, 0.1718120000, 0.3187180000", \
                        "0.0439170000, 0.0476550000, 0.0555400000, 0.0732790000, 0.1074690000, 0.1717150000, 0.3187900000", \
                        "0.0439370000, 0.0476710000, 0.0555880000, 0.0734090000, 0.1074630000, 0.1716170000, 0.3188920000", \
                        "0.0440150000, 0.0478210000, 0.0557690000, 0.0736750000, 0.1080910000, 0.1718050000, 0.3189320000", \
                        "0.0444230000, 0.0486140000, 0.0570100000, 0.0749770000, 0.1079160000, 0.1717180000, 0.3188540000", \
                        "0.0486200000, 0.0516300000, 0.0602900000, 0.0775500000, 0.1103100000, 0.1731500000, 0.3192600000", \
                        "0.0607400000, 0.0649800000, 0.0744200000, 0.0928300000, 0.1276600000, 0.1905800000, 0.3322100000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.1365430000, 0.1425440000, 0.1551950000, 0.1804790000, 0.2324640000, 0.3487310000, 0.6350310000", \
                        "0.1415190000, 0.1475180000, 0.1601820000, 0.1855000000, 0.2371380000, 0.3534400000, 0.6398230000", \
                        "0.1520820000, 0.1580790000, 0.1707500000, 0.1961070000, 0.2478460000, 0.3641860000, 0.6501210000", \
                        "0.1760570000, 0.1820510000, 0.1947340000, 0.2201150000, 0.2719260000, 0.3883680000, 0.6742780000", \
                        "0.2290410000, 0.2354150000, 0.2484780000, 0.2741900000, 0.3260460000, 0.4423560000, 0.7283360000", \
                        "0.3042920000, 0.3118190000, 0.3263470000, 0.3548720000, 0.4093520000, 0.5277550000, 0.8142270000", \
                        "0.3876150000, 0.3969550000, 0.4154670000, 0.4487630000, 0.5086880000, 0.6289660000, 0.9162210000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0328680000, 0.0374080000, 0.0478830000, 0.0720130000, 0.1309480000, 0.2850260000, 0.6874060000", \
                        "0.0328630000, 0.0374060000, 0.0479010000, 0.0720230000, 0.1308520000, 0.2848200000, 0.6873530000", \
                        "0.0328790000, 0.0375170000, 0.0479760000, 0.0721350000, 0.1310260000, 0.2849390000, 0.6873510000", \
                        "0.0334190000, 0.0377800000, 0.0483920000, 0.0725340000, 0.1315660000, 0.2849990000, 0.6873290000", \
                        "0.0366450000, 0.0418330000, 0.0528600000, 0.0756920000, 0.1327870000, 0.2853060000, 0.6872460000", \
                        "0.0481320000, 0.0524240000, 0.0630960000, 0.0853110000, 0.1401200000, 0.2899790000, 0.6883600000", \
                        "0.0637600000, 0.0697000000, 0.0802600000, 0.1039700000, 0.1548200000, 0.2969800000, 0.6925800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.2567930000, 0.2635030000, 0.2772810000, 0.3028690000, 0.3483900000, 0.4280820000, 0.5765340000", \
                        "0.2604330000, 0.2671300000, 0.2808890000, 0.3066090000, 0.3514300000, 0.4316550000, 0.5788620000", \
                        "0.2692140000, 0.2758970000, 0.2896250000, 0.3153230000, 0.3606630000, 0.4394990000, 0.5886660000", \
                        "0.2930860000, 0.2997510000, 0.3134590000, 0.3391130000, 0.3845700000, 0.4637010000, 0.6123220000", \
                        "0.3565650000, 0.3632310000, 0.3768030000, 0.4023760000, 0.4477800000, 0.5269340000, 0.6754960000", \
                        "0.5092730000, 0.5159450000, 0.5303700000, 0.5565590000, 0.6019980000, 0.6815080000, 0.8303340000", \
                        "0.7703990000, 0.7791020000, 0.7969220000, 0.8288440000, 0.8813750000, 0.9684560000, 1.1262700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0426730000, 0.0466000000, 0.0551940000, 0.0749210000, 0.1121830000, 0.1796660000, 0.3278410000", \
                        "0.0426610000, 0.0465870000, 0.0551820000, 0.0749490000, 0.1122890000, 0.1794310000, 0.3277390000", \
                        "0.0426790000, 0.0465890000, 0.0551930000, 0.0749310000, 0.1123990000, 0.1791750000, 0.3277890000", \
                        "0.0428410000, 0.0467950000, 0.0553990000, 0.0751380000, 0.1122490000, 0.1795530000, 0.3276430000", \
                        "0.0439330000, 0.0476990000, 0.0559400000, 0.0757490000, 0.1122560000, 0.1792990000, 0.3274410000", \
                        "0.0485100000, 0.0533900000, 0.0616800000, 0.0797200000, 0.1161400000, 0.1814500000, 0.3286700000", \
                        "0.0688900000, 0.0740400000, 0.0834700000, 0.1033500000, 0.1398600000, 0.2061800000, 0.3499700000");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.1480760000, 0.1537680000, 0.1658280000, 0.1901190000, 0.2408640000, 0.3568920000, 0.6431300000", \
                        "0.1527590000, 0.1584500000, 0.1705250000, 0.1948840000, 0.2453640000, 0.3611650000, 0.6475560000", \
                        "0.1631950000, 0.1688930000, 0.1809700000, 0.2053860000, 0.2559870000, 0.3717370000, 0.6578650000", \
                        "0.1871210000, 0.1928170000, 0.2049300000, 0.2293880000, 0.2801390000, 0.3959990000, 0.6820600000", \
                        "0.2423260000, 0.2481000000, 0.2603780000, 0.2849070000, 0.3355040000, 0.4511620000, 0.7372840000", \
                        "0.3260010000, 0.3331710000, 0.3469040000, 0.3737450000, 0.4261290000, 0.5429910000, 0.8292720000", \
                        "0.4207140000, 0.4296080000, 0.4475110000, 0.4798630000, 0.5368810000, 0.6547670000, 0.9414540000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0328610000, 0.0374100000, 0.0478880000, 0.0720150000, 0.1310220000, 0.2848530000, 0.6877860000", \
                        "0.0328480000, 0.0374190000, 0.0479040000, 0.0720480000, 0.1310530000, 0.2848860000, 0.6876430000", \
                        "0.0329540000, 0.0375070000, 0.0479840000, 0.0721780000, 0.1309260000, 0.2849680000, 0.6875570000", \
                        "0.0330550000, 0.0378560000, 0.0481340000, 0.0722910000, 0.1314080000, 0.2849930000, 0.6875470000", \
                        "0.0373450000, 0.0412340000, 0.0519320000, 0.0763190000, 0.1328570000, 0.2852190000, 0.6876200000", \
                        "0.0428240000, 0.0486210000, 0.0596220000, 0.0826690000, 0.1387680000, 0.2898940000, 0.6886900000", \
                        "0.0568800000, 0.0630000000, 0.0735800000, 0.0955400000, 0.1502900000, 0.2955100000, 0.6923900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.2913920000, 0.2982050000, 0.3119710000, 0.3365400000, 0.3786120000, 0.4537860000, 0.5961940000", \
                        "0.2948640000, 0.3016680000, 0.3154380000, 0.3403460000, 0.3819290000, 0.4572200000, 0.5982560000", \
                        "0.3036320000, 0.3104220000, 0.3241790000, 0.3490980000, 0.3915130000, 0.4652900000, 0.6084660000", \
                        "0.3273010000, 0.3340960000, 0.3478430000, 0.3727270000, 0.4151950000, 0.4895130000, 0.6322300000", \
                        "0.3899740000, 0.3967030000, 0.4103660000, 0.4354360000, 0.4779260000, 0.5522550000, 0.6950210000", \
                        "0.5440570000, 0.5509080000, 0.5646610000, 0.5899620000, 0.6328680000, 0.7071790000, 0.8500990000", \
                        "0.8179010000, 0.8266390000, 0.8446050000, 0.8768210000, 0.9283370000, 1.0109700000, 1.1600400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0439310000, 0.0476620000, 0.0552220000, 0.0749240000, 0.1123060000, 0.1796950000, 0.3277710000", \
                        "0.0439200000, 0.0476520000, 0.0552400000, 0.0749780000, 0.1123220000, 0.1797830000, 0.3276510000", \
                        "0.0439360000, 0.0476750000, 0.0552720000, 0.0750240000, 0.1124580000, 0.1796630000, 0.3277480000", \
                        "0.0440510000, 0.0478850000, 0.0555000000, 0.0750370000, 0.1126470000, 0.1791970000, 0.3277820000", \
                        "0.0450420000, 0.0486080000, 0.0561600000, 0.0761180000, 0.1127020000, 0.1791710000, 0.3277030000", \
                        "0.0485000000, 0.0518900000, 0.0607800000, 0.0790900000, 0.1161500000, 0.1815500000, 0.3288500000", \
                        "0.0682000000, 0.0731600000, 0.0816600000, 0.0969400000, 0.1295200000, 0.1983100000, 0.3468000000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B&C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0125438526, 0.0125322591, 0.0125547934, 0.0136741697, 0.0146184300, 0.0136459484, 0.0101735089", \
                        "0.0124421506, 0.0123423811, 0.0129015713, 0.0126318324, 0.0129706445, 0.0134731912, 0.0100398159", \
                        "0.0123663264, 0.0124892174, 0.0127808879, 0.0125435246, 0.0131192282, 0.0132663223, 0.0099529902", \
                        "0.0125125627, 0.0121189283, 0.0124492179, 0.0125262488, 0.0130496687, 0.0133735832, 0.0105205865", \
                        "0.0121823882, 0.0121493293, 0.0122140362, 0.0124007452, 0.0126427663, 0.0130854434, 0.0108880152", \
                        "0.0122404655, 0.0122474634, 0.0121835143, 0.0125170454, 0.0126449999, 0.0130302499, 0.0122543261", \
                        "0.0126912188, 0.0125950181, 0.0126010869, 0.0126425872, 0.0127820756, 0.0130818287, 0.0133294402");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0197055876, 0.0201442518, 0.0213255511, 0.0218818482, 0.0283993145, 0.0287353681, 0.0290671976", \
                        "0.0199807963, 0.0201174411, 0.0213265741, 0.0239800336, 0.0273858139, 0.0286110542, 0.0290567117", \
                        "0.0201992524, 0.0204651999, 0.0216631501, 0.0240020454, 0.0273924045, 0.0284333588, 0.0289264250", \
                        "0.0217532801, 0.0211330941, 0.0223802034, 0.0246894198, 0.0270442068, 0.0284023915, 0.0288147277", \
                        "0.0231974766, 0.0234474410, 0.0241734552, 0.0254891395, 0.0271478365, 0.0282158636, 0.0286678516", \
                        "0.0261477969, 0.0261632022, 0.0264255587, 0.0266182257, 0.0275453655, 0.0280512322, 0.0284832700", \
                        "0.0279008881, 0.0277632340, 0.0276617028, 0.0274677483, 0.0276347593, 0.0279814828, 0.0285142814");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&!C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0115711831, 0.0115941132, 0.0115723415, 0.0124953314, 0.0118955743, 0.0127369849, 0.0092161034", \
                        "0.0114446841, 0.0115394911, 0.0115774072, 0.0113869736, 0.0120530064, 0.0125453292, 0.0090791302", \
                        "0.0113720063, 0.0114052194, 0.0117357244, 0.0117265710, 0.0117363172, 0.0123239567, 0.0089864897", \
                        "0.0113475788, 0.0117279430, 0.0113144149, 0.0111749403, 0.0120734361, 0.0124077715, 0.0095416397", \
                        "0.0111866413, 0.0112133208, 0.0111697407, 0.0113703735, 0.0116614272, 0.0120798620, 0.0098993874", \
                        "0.0112773009, 0.0112593632, 0.0112405273, 0.0114297518, 0.0115940128, 0.0119967255, 0.0112282049", \
                        "0.0117054134, 0.0117491350, 0.0115882977, 0.0117098198, 0.0117812093, 0.0120573337, 0.0122869944");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0216268602, 0.0221854823, 0.0232784848, 0.0234532489, 0.0289059447, 0.0291344286, 0.0294529809", \
                        "0.0218036855, 0.0223193310, 0.0233887320, 0.0256054446, 0.0276487959, 0.0290009273, 0.0294521627", \
                        "0.0222356630, 0.0225829000, 0.0235467875, 0.0256291842, 0.0278186087, 0.0287855640, 0.0293121481", \
                        "0.0227788125, 0.0236016718, 0.0242123689, 0.0266905776, 0.0277372061, 0.0287230719, 0.0292231214", \
                        "0.0249643365, 0.0251957110, 0.0256690989, 0.0266290708, 0.0278598665, 0.0285964082, 0.0290679575", \
                        "0.0271808183, 0.0271793724, 0.0277143251, 0.0279595068, 0.0274203355, 0.0283520199, 0.0287930000", \
                        "0.0282563644, 0.0281957652, 0.0279999995, 0.0279014397, 0.0279675263, 0.0283475859, 0.0288871997");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A&C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0119178022, 0.0120151684, 0.0118694469, 0.0130988274, 0.0123595638, 0.0131174469, 0.0096222586", \
                        "0.0120196123, 0.0120541095, 0.0121120277, 0.0121793627, 0.0130253125, 0.0131064326, 0.0096530946", \
                        "0.0118686769, 0.0118356103, 0.0120085515, 0.0120039499, 0.0132097780, 0.0129415911, 0.0096007208", \
                        "0.0118089359, 0.0120114121, 0.0118290979, 0.0117597790, 0.0125305797, 0.0128629797, 0.0099236774", \
                        "0.0112967772, 0.0113058878, 0.0113059558, 0.0115882165, 0.0117995102, 0.0121507968, 0.0099425316", \
                        "0.0112780791, 0.0112558129, 0.0111347638, 0.0113891882, 0.0114890264, 0.0118765417, 0.0110001151", \
                        "0.0120217091, 0.0119345799, 0.0118150132, 0.0117750126, 0.0118057267, 0.0120018335, 0.0121831067");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0187504813, 0.0192374556, 0.0206421659, 0.0219722843, 0.0274181337, 0.0271177129, 0.0276231457", \
                        "0.0190845006, 0.0192913887, 0.0201417628, 0.0230846439, 0.0260803155, 0.0271061931, 0.0275210717", \
                        "0.0192154704, 0.0195732353, 0.0203591250, 0.0227251263, 0.0252595905, 0.0267423777, 0.0272478123", \
                        "0.0195131648, 0.0201083483, 0.0215516382, 0.0231299749, 0.0251847616, 0.0264168035, 0.0268271052", \
                        "0.0212725295, 0.0215280677, 0.0221811121, 0.0233734447, 0.0249412914, 0.0259602102, 0.0264239157", \
                        "0.0237324315, 0.0238855831, 0.0240995995, 0.0249742770, 0.0247010502, 0.0256436846, 0.0261458793", \
                        "0.0263410156, 0.0260842551, 0.0258331606, 0.0256749231, 0.0257364241, 0.0260287318, 0.0265104617");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&!C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0129174507, 0.0127914390, 0.0126370602, 0.0140286937, 0.0124366196, 0.0141304704, 0.0105822908", \
                        "0.0129411676, 0.0128787973, 0.0133258263, 0.0129667553, 0.0135556228, 0.0140171576, 0.0106071979", \
                        "0.0128406121, 0.0131242295, 0.0129606805, 0.0134515132, 0.0134977018, 0.0138886410, 0.0105748688", \
                        "0.0126040962, 0.0123131342, 0.0128679251, 0.0129066802, 0.0135196480, 0.0138488280, 0.0109652183", \
                        "0.0124123904, 0.0123815862, 0.0123541694, 0.0126520152, 0.0128693194, 0.0132291219, 0.0110025313", \
                        "0.0122531388, 0.0122201626, 0.0121913156, 0.0123927441, 0.0125591048, 0.0129370735, 0.0120484668", \
                        "0.0128086484, 0.0126608799, 0.0127828838, 0.0126985205, 0.0127728693, 0.0129924187, 0.0131824942");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0170118904, 0.0174978112, 0.0183677731, 0.0200828534, 0.0261378329, 0.0267881141, 0.0272059872", \
                        "0.0172702650, 0.0178632421, 0.0187081589, 0.0211182230, 0.0243684654, 0.0267273444, 0.0270938506", \
                        "0.0174721843, 0.0181113233, 0.0188190446, 0.0219167585, 0.0252344955, 0.0263545462, 0.0268221786", \
                        "0.0185097164, 0.0190163610, 0.0195556060, 0.0225759732, 0.0241569388, 0.0259186963, 0.0263705355", \
                        "0.0196922854, 0.0198703708, 0.0205592673, 0.0221320799, 0.0242436906, 0.0255426656, 0.0259709099", \
                        "0.0227097311, 0.0227203331, 0.0228878267, 0.0233139018, 0.0245709711, 0.0253242127, 0.0258238535", \
                        "0.0257742629, 0.0255974407, 0.0254536344, 0.0252872528, 0.0253992777, 0.0256885142, 0.0261390691");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "!A&B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0104405264, 0.0105255024, 0.0104439410, 0.0116944592, 0.0107666664, 0.0116508366, 0.0080683598", \
                        "0.0104053860, 0.0104124089, 0.0107231932, 0.0105643701, 0.0114558878, 0.0115229829, 0.0079723973", \
                        "0.0103909194, 0.0102960901, 0.0104260250, 0.0103714655, 0.0113331550, 0.0112392335, 0.0078354107", \
                        "0.0094141681, 0.0097175630, 0.0104191463, 0.0103721089, 0.0108823351, 0.0112050364, 0.0082602095", \
                        "0.0097214693, 0.0097338966, 0.0096844499, 0.0098743883, 0.0102308111, 0.0106352757, 0.0084813118", \
                        "0.0095441913, 0.0095919263, 0.0095997452, 0.0096636712, 0.0099481876, 0.0102887108, 0.0095369945", \
                        "0.0100698461, 0.0100406748, 0.0099768083, 0.0100164856, 0.0100580528, 0.0103172509, 0.0105528513");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0218202647, 0.0223934276, 0.0236170710, 0.0251493080, 0.0304037267, 0.0298778907, 0.0303713429", \
                        "0.0219450519, 0.0222559517, 0.0235557643, 0.0265310556, 0.0294346816, 0.0298675350, 0.0302880579", \
                        "0.0224293732, 0.0228980132, 0.0238397204, 0.0264063170, 0.0280926938, 0.0295187238, 0.0300206414", \
                        "0.0234660079, 0.0241952218, 0.0247586289, 0.0264236954, 0.0281109457, 0.0290946626, 0.0295773386", \
                        "0.0248753627, 0.0250511570, 0.0256135119, 0.0266526988, 0.0279295118, 0.0286681895, 0.0291553034", \
                        "0.0261640873, 0.0264860294, 0.0266520289, 0.0281264084, 0.0280027590, 0.0283507799, 0.0287726250", \
                        "0.0290032835, 0.0288192058, 0.0285302644, 0.0283334087, 0.0283585428, 0.0286399967, 0.0291534500");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&!B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0132597070, 0.0134481068, 0.0131424032, 0.0132467188, 0.0156496199, 0.0143657157, 0.0108432480", \
                        "0.0133402201, 0.0134329235, 0.0136977479, 0.0132591459, 0.0139762473, 0.0143100113, 0.0108171167", \
                        "0.0131239509, 0.0134155670, 0.0136314961, 0.0135694711, 0.0139062039, 0.0141896226, 0.0108272947", \
                        "0.0132972155, 0.0131053735, 0.0127711166, 0.0133143829, 0.0137716458, 0.0140683939, 0.0110867926", \
                        "0.0125528128, 0.0126212170, 0.0127241715, 0.0128663124, 0.0132056020, 0.0135020184, 0.0113125661", \
                        "0.0124684516, 0.0124803108, 0.0127691140, 0.0127395448, 0.0128766386, 0.0132451803, 0.0122941740", \
                        "0.0131329729, 0.0130660048, 0.0128829183, 0.0130389586, 0.0130438735, 0.0132914363, 0.0134823385");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0181137467, 0.0184731301, 0.0200434942, 0.0203065525, 0.0264916212, 0.0285503263, 0.0288301441", \
                        "0.0181743719, 0.0185995596, 0.0199856110, 0.0223541841, 0.0259147498, 0.0282987241, 0.0287033129", \
                        "0.0181153425, 0.0190270627, 0.0197263421, 0.0229609215, 0.0252853303, 0.0279175237, 0.0284228204", \
                        "0.0194751223, 0.0197718261, 0.0205401725, 0.0219286234, 0.0259610512, 0.0276969839, 0.0281380226", \
                        "0.0212847806, 0.0215127819, 0.0221622793, 0.0237478096, 0.0260568612, 0.0273792507, 0.0277968694", \
                        "0.0242021874, 0.0243916742, 0.0246443667, 0.0254328334, 0.0263644741, 0.0270646356, 0.0274955818", \
                        "0.0268388350, 0.0267737368, 0.0266097749, 0.0265285067, 0.0267015355, 0.0270512534, 0.0275179500");
                }
            }
        }
    }
}
