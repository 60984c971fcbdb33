/* sky130_fd_sc_hd__maj3_1__tt_025C_1v80, written by python -m itty_carry.kitchar from build/kitchar/tt/sky130_fd_sc_hd__maj3_1.json */
library ("sky130_fd_sc_hd__maj3_1__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__maj3_1") {
        area : 10.0096000000;
        cell_leakage_power : 0.0226685183;
        leakage_power () {
            when : "!A&!B&!C";
            value : 0.0157825260;
        }
        leakage_power () {
            when : "!A&!B&C";
            value : 0.0207288000;
        }
        leakage_power () {
            when : "!A&B&!C";
            value : 0.0256417200;
        }
        leakage_power () {
            when : "!A&B&C";
            value : 0.0253215000;
        }
        leakage_power () {
            when : "A&!B&!C";
            value : 0.0158157000;
        }
        leakage_power () {
            when : "A&!B&C";
            value : 0.0267175800;
        }
        leakage_power () {
            when : "A&B&!C";
            value : 0.0260193600;
        }
        leakage_power () {
            when : "A&B&C";
            value : 0.0253209600;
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
            capacitance : 0.0029554167;
            rise_capacitance : 0.0029643611;
            fall_capacitance : 0.0029464722;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0029866972;
            rise_capacitance : 0.0029975778;
            fall_capacitance : 0.0029758167;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0035120194;
            rise_capacitance : 0.0035269056;
            fall_capacitance : 0.0034971333;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "((A&B)|(A&C)|(B&C))";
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
                    values("0.1148140000, 0.1215970000, 0.1358490000, 0.1650960000, 0.2259230000, 0.3615850000, 0.6708360000", \
                        "0.1191600000, 0.1259480000, 0.1402220000, 0.1695430000, 0.2303220000, 0.3654730000, 0.6747400000", \
                        "0.1282350000, 0.1350260000, 0.1492690000, 0.1785860000, 0.2396470000, 0.3750950000, 0.6848530000", \
                        "0.1485590000, 0.1553530000, 0.1693800000, 0.1986560000, 0.2597230000, 0.3952540000, 0.7045140000", \
                        "0.1887450000, 0.1957670000, 0.2100970000, 0.2391480000, 0.3004060000, 0.4358640000, 0.7453040000", \
                        "0.2469550000, 0.2551450000, 0.2703890000, 0.3003680000, 0.3616710000, 0.4976470000, 0.8074180000", \
                        "0.3075620000, 0.3175040000, 0.3358310000, 0.3688040000, 0.4318900000, 0.5676960000, 0.8776650000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0341310000, 0.0406540000, 0.0552410000, 0.0887070000, 0.1682730000, 0.3573620000, 0.7968760000", \
                        "0.0341420000, 0.0406720000, 0.0552380000, 0.0887150000, 0.1682620000, 0.3572880000, 0.7968370000", \
                        "0.0342340000, 0.0407600000, 0.0552500000, 0.0887890000, 0.1683110000, 0.3571840000, 0.7968270000", \
                        "0.0346280000, 0.0411550000, 0.0555010000, 0.0889860000, 0.1683570000, 0.3572530000, 0.7967980000", \
                        "0.0388300000, 0.0442990000, 0.0581010000, 0.0914110000, 0.1695760000, 0.3574710000, 0.7967650000", \
                        "0.0475720000, 0.0532770000, 0.0659280000, 0.0963810000, 0.1723260000, 0.3587540000, 0.7972100000", \
                        "0.0609900000, 0.0667200000, 0.0799400000, 0.1082200000, 0.1795200000, 0.3610600000, 0.7983700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.3261550000, 0.3350840000, 0.3516240000, 0.3800210000, 0.4263850000, 0.5064420000, 0.6569860000", \
                        "0.3307930000, 0.3397190000, 0.3563000000, 0.3847390000, 0.4319060000, 0.5106640000, 0.6605390000", \
                        "0.3419540000, 0.3508830000, 0.3674590000, 0.3959450000, 0.4431410000, 0.5237880000, 0.6729790000", \
                        "0.3665960000, 0.3755130000, 0.3921200000, 0.4206130000, 0.4678660000, 0.5484980000, 0.6984030000", \
                        "0.4241000000, 0.4331370000, 0.4497150000, 0.4782020000, 0.5255980000, 0.6061780000, 0.7560700000", \
                        "0.5576580000, 0.5665380000, 0.5832080000, 0.6122370000, 0.6596290000, 0.7403490000, 0.8903570000", \
                        "0.8120090000, 0.8223640000, 0.8417680000, 0.8746460000, 0.9269900000, 1.0132400000, 1.1676700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0512820000, 0.0561170000, 0.0664970000, 0.0883440000, 0.1269650000, 0.2001760000, 0.3601100000", \
                        "0.0512840000, 0.0561220000, 0.0665150000, 0.0883590000, 0.1269750000, 0.1999970000, 0.3600200000", \
                        "0.0513110000, 0.0561560000, 0.0665440000, 0.0884030000, 0.1270980000, 0.2000650000, 0.3601540000", \
                        "0.0514650000, 0.0562630000, 0.0666710000, 0.0884630000, 0.1271940000, 0.2002410000, 0.3602040000", \
                        "0.0526420000, 0.0572530000, 0.0673050000, 0.0893150000, 0.1279310000, 0.2000710000, 0.3601670000", \
                        "0.0546000000, 0.0597900000, 0.0708200000, 0.0916900000, 0.1293300000, 0.2009600000, 0.3604200000", \
                        "0.0662500000, 0.0716900000, 0.0834500000, 0.1063200000, 0.1455700000, 0.2167500000, 0.3719100000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1121450000, 0.1193500000, 0.1339490000, 0.1639790000, 0.2255840000, 0.3613400000, 0.6705080000", \
                        "0.1169270000, 0.1241300000, 0.1387370000, 0.1687320000, 0.2304020000, 0.3655700000, 0.6749950000", \
                        "0.1274910000, 0.1346960000, 0.1493080000, 0.1791570000, 0.2409130000, 0.3763020000, 0.6854340000", \
                        "0.1518920000, 0.1590610000, 0.1736230000, 0.2031750000, 0.2649220000, 0.4005460000, 0.7097020000", \
                        "0.1966020000, 0.2043910000, 0.2197770000, 0.2500550000, 0.3118020000, 0.4473860000, 0.7568060000", \
                        "0.2522260000, 0.2605040000, 0.2772540000, 0.3089000000, 0.3719000000, 0.5096150000, 0.8198990000", \
                        "0.3012410000, 0.3119090000, 0.3316250000, 0.3669210000, 0.4336190000, 0.5715490000, 0.8826530000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0359070000, 0.0425210000, 0.0572090000, 0.0905270000, 0.1693610000, 0.3574910000, 0.7966830000", \
                        "0.0359020000, 0.0425390000, 0.0572040000, 0.0905240000, 0.1693420000, 0.3573660000, 0.7966410000", \
                        "0.0359310000, 0.0425910000, 0.0572480000, 0.0905910000, 0.1693570000, 0.3573440000, 0.7966060000", \
                        "0.0363310000, 0.0429690000, 0.0576420000, 0.0908650000, 0.1694650000, 0.3574410000, 0.7965890000", \
                        "0.0425180000, 0.0491230000, 0.0629030000, 0.0949460000, 0.1711310000, 0.3576670000, 0.7965940000", \
                        "0.0512060000, 0.0585110000, 0.0712970000, 0.1019570000, 0.1770380000, 0.3618930000, 0.7980900000", \
                        "0.0685200000, 0.0754100000, 0.0885100000, 0.1174800000, 0.1864500000, 0.3647000000, 0.8016300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.3001490000, 0.3090010000, 0.3258130000, 0.3556150000, 0.4061700000, 0.4909450000, 0.6460090000", \
                        "0.3014850000, 0.3103140000, 0.3270940000, 0.3569420000, 0.4074250000, 0.4914410000, 0.6452440000", \
                        "0.3070080000, 0.3158110000, 0.3325430000, 0.3623300000, 0.4127540000, 0.4976190000, 0.6532660000", \
                        "0.3280690000, 0.3368860000, 0.3535850000, 0.3832800000, 0.4336350000, 0.5187600000, 0.6737160000", \
                        "0.3910160000, 0.3997580000, 0.4165800000, 0.4460840000, 0.4963750000, 0.5816040000, 0.7365540000", \
                        "0.5490900000, 0.5579480000, 0.5747280000, 0.6042500000, 0.6546040000, 0.7398420000, 0.8948780000", \
                        "0.8327050000, 0.8436560000, 0.8643150000, 0.8991450000, 0.9548270000, 1.0470200000, 1.2097200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0494760000, 0.0548680000, 0.0667170000, 0.0911400000, 0.1329050000, 0.2084770000, 0.3691230000", \
                        "0.0494340000, 0.0548240000, 0.0666520000, 0.0910430000, 0.1329150000, 0.2084170000, 0.3688810000", \
                        "0.0494300000, 0.0548270000, 0.0666320000, 0.0910080000, 0.1328620000, 0.2082900000, 0.3688470000", \
                        "0.0495900000, 0.0549810000, 0.0666550000, 0.0910450000, 0.1330530000, 0.2082620000, 0.3687900000", \
                        "0.0501720000, 0.0560850000, 0.0671540000, 0.0911630000, 0.1334160000, 0.2083020000, 0.3688430000", \
                        "0.0541800000, 0.0590700000, 0.0715500000, 0.0950600000, 0.1355200000, 0.2095900000, 0.3694300000", \
                        "0.0730900000, 0.0802000000, 0.0922000000, 0.1167100000, 0.1582300000, 0.2326500000, 0.3892900000");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1155260000, 0.1223100000, 0.1362110000, 0.1654080000, 0.2270080000, 0.3627280000, 0.6716070000", \
                        "0.1201920000, 0.1269750000, 0.1408860000, 0.1700050000, 0.2315050000, 0.3667380000, 0.6757560000", \
                        "0.1307560000, 0.1375440000, 0.1514610000, 0.1798470000, 0.2407530000, 0.3762590000, 0.6857820000", \
                        "0.1552300000, 0.1620190000, 0.1758990000, 0.2042280000, 0.2647030000, 0.4002680000, 0.7097490000", \
                        "0.2040270000, 0.2109970000, 0.2253410000, 0.2541560000, 0.3146150000, 0.4499710000, 0.7596100000", \
                        "0.2663950000, 0.2747380000, 0.2900950000, 0.3200400000, 0.3810860000, 0.5172860000, 0.8272850000", \
                        "0.3254700000, 0.3359970000, 0.3550430000, 0.3884690000, 0.4513420000, 0.5869360000, 0.8972820000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0359040000, 0.0425200000, 0.0571950000, 0.0904840000, 0.1693380000, 0.3574140000, 0.7968960000", \
                        "0.0358980000, 0.0425220000, 0.0572100000, 0.0904820000, 0.1693300000, 0.3572910000, 0.7968580000", \
                        "0.0359190000, 0.0425970000, 0.0572350000, 0.0905880000, 0.1693610000, 0.3573360000, 0.7968360000", \
                        "0.0363020000, 0.0429240000, 0.0575520000, 0.0908200000, 0.1694220000, 0.3573850000, 0.7968250000", \
                        "0.0406640000, 0.0478460000, 0.0617390000, 0.0951020000, 0.1717890000, 0.3578240000, 0.7968080000", \
                        "0.0478920000, 0.0541720000, 0.0685140000, 0.1005030000, 0.1757150000, 0.3613190000, 0.7978300000", \
                        "0.0631100000, 0.0689200000, 0.0826200000, 0.1125200000, 0.1839700000, 0.3639700000, 0.8006800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.3386240000, 0.3475760000, 0.3641950000, 0.3927770000, 0.4391350000, 0.5192340000, 0.6699730000", \
                        "0.3408040000, 0.3497500000, 0.3663630000, 0.3948680000, 0.4423250000, 0.5204780000, 0.6701840000", \
                        "0.3475580000, 0.3564840000, 0.3730810000, 0.4015760000, 0.4488140000, 0.5292650000, 0.6792630000", \
                        "0.3695290000, 0.3784580000, 0.3949920000, 0.4234640000, 0.4707430000, 0.5512560000, 0.7011420000", \
                        "0.4324120000, 0.4412500000, 0.4578250000, 0.4862970000, 0.5336380000, 0.6142990000, 0.7642210000", \
                        "0.5905860000, 0.5993230000, 0.6160670000, 0.6444840000, 0.6918790000, 0.7725660000, 0.9225660000", \
                        "0.8932500000, 0.9043050000, 0.9250910000, 0.9595260000, 1.0132800000, 1.0995200000, 1.2540400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0513120000, 0.0561490000, 0.0666300000, 0.0910260000, 0.1328680000, 0.2084170000, 0.3688940000", \
                        "0.0512900000, 0.0561270000, 0.0666320000, 0.0910180000, 0.1328900000, 0.2083720000, 0.3688460000", \
                        "0.0513150000, 0.0561610000, 0.0666530000, 0.0910320000, 0.1327520000, 0.2083420000, 0.3688460000", \
                        "0.0514550000, 0.0563220000, 0.0667740000, 0.0911290000, 0.1329280000, 0.2083510000, 0.3688640000", \
                        "0.0519980000, 0.0572200000, 0.0673460000, 0.0914480000, 0.1331930000, 0.2082530000, 0.3688220000", \
                        "0.0536400000, 0.0595600000, 0.0706000000, 0.0950000000, 0.1359000000, 0.2102500000, 0.3697200000", \
                        "0.0728300000, 0.0789200000, 0.0881400000, 0.1072300000, 0.1493500000, 0.2266300000, 0.3870700000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B&C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0072124917, 0.0072968498, 0.0075690805, 0.0064796994, 0.0078748511, 0.0077314210, 0.0054930247", \
                        "0.0072201668, 0.0073067044, 0.0074719975, 0.0077368179, 0.0077557711, 0.0076235057, 0.0053718285", \
                        "0.0073132002, 0.0073009706, 0.0072689722, 0.0075388880, 0.0077164675, 0.0075538374, 0.0054132060", \
                        "0.0069985221, 0.0069188559, 0.0071648218, 0.0073377550, 0.0076746934, 0.0077180054, 0.0056939620", \
                        "0.0070259367, 0.0070454424, 0.0070123308, 0.0071558906, 0.0073764057, 0.0075176740, 0.0059987157", \
                        "0.0068756478, 0.0068276372, 0.0069520768, 0.0070430038, 0.0072351517, 0.0074373798, 0.0067656662", \
                        "0.0071455912, 0.0071147185, 0.0070922209, 0.0071799767, 0.0072968278, 0.0074713366, 0.0075597789");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0162695985, 0.0167171505, 0.0176035890, 0.0192310925, 0.0204923621, 0.0212427495, 0.0212547893", \
                        "0.0163884561, 0.0166691386, 0.0174552658, 0.0190584608, 0.0204953566, 0.0209915789, 0.0211485216", \
                        "0.0166110240, 0.0167181256, 0.0177829373, 0.0189715435, 0.0203029031, 0.0208925274, 0.0210249069", \
                        "0.0170127509, 0.0174334890, 0.0181065693, 0.0191846956, 0.0202094155, 0.0206569716, 0.0208939685", \
                        "0.0179445704, 0.0181880300, 0.0186811476, 0.0194397422, 0.0201603319, 0.0205617958, 0.0207570722", \
                        "0.0193563404, 0.0193394392, 0.0191571251, 0.0198916663, 0.0199736151, 0.0205057988, 0.0206953577", \
                        "0.0201502983, 0.0201327655, 0.0200794253, 0.0201172711, 0.0202222991, 0.0204498177, 0.0206579503");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&!C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0066376222, 0.0067050061, 0.0068635985, 0.0066671739, 0.0072394501, 0.0070927414, 0.0048019656", \
                        "0.0065576208, 0.0066327566, 0.0067687339, 0.0069503872, 0.0071265359, 0.0069630818, 0.0046907143", \
                        "0.0066203333, 0.0065078350, 0.0065121672, 0.0067662559, 0.0071026630, 0.0068788171, 0.0047123888", \
                        "0.0062497450, 0.0062414240, 0.0064160380, 0.0065956705, 0.0070120325, 0.0070313345, 0.0049755588", \
                        "0.0063234363, 0.0063752982, 0.0063251719, 0.0064711631, 0.0067073518, 0.0068236169, 0.0052853276", \
                        "0.0062094504, 0.0061543706, 0.0062624569, 0.0063440802, 0.0065593439, 0.0067569113, 0.0060727540", \
                        "0.0065339606, 0.0065025030, 0.0064648311, 0.0065337739, 0.0066453970, 0.0067985680, 0.0068866923");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0176744224, 0.0181287910, 0.0188477319, 0.0202357066, 0.0214471523, 0.0220912208, 0.0221410476", \
                        "0.0178162946, 0.0180608650, 0.0189666719, 0.0203371574, 0.0214523697, 0.0218383683, 0.0220450993", \
                        "0.0177642071, 0.0182119630, 0.0191919905, 0.0202238046, 0.0212523125, 0.0217559456, 0.0219353037", \
                        "0.0182339501, 0.0187851561, 0.0194822740, 0.0203794984, 0.0211529727, 0.0215311327, 0.0218032476", \
                        "0.0193785789, 0.0195916467, 0.0199528827, 0.0205174801, 0.0210645699, 0.0214195660, 0.0216608326", \
                        "0.0204747058, 0.0204888473, 0.0207286824, 0.0208676698, 0.0210823191, 0.0212508827, 0.0214776297", \
                        "0.0209743048, 0.0210086073, 0.0209443646, 0.0209808902, 0.0210709731, 0.0213094721, 0.0215351769");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A&C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0071910716, 0.0072472511, 0.0074357522, 0.0071205516, 0.0078284277, 0.0076781744, 0.0053470362", \
                        "0.0071818130, 0.0072223868, 0.0073911190, 0.0078994662, 0.0077672315, 0.0076717220, 0.0053442512", \
                        "0.0070468081, 0.0072551378, 0.0071761372, 0.0075721781, 0.0077172506, 0.0076877794, 0.0054161070", \
                        "0.0069954285, 0.0067584839, 0.0068753434, 0.0070889454, 0.0074893669, 0.0075430719, 0.0054963747", \
                        "0.0066814112, 0.0067267521, 0.0066791827, 0.0068277023, 0.0070384064, 0.0071444705, 0.0055560494", \
                        "0.0064705642, 0.0064554872, 0.0065425430, 0.0065976592, 0.0067651006, 0.0069721783, 0.0062455722", \
                        "0.0069118840, 0.0068884060, 0.0068410227, 0.0068635529, 0.0069409515, 0.0070780930, 0.0071384499");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0153623545, 0.0157461190, 0.0168434729, 0.0184731510, 0.0196043655, 0.0201986078, 0.0203639055", \
                        "0.0153224754, 0.0156545843, 0.0166741285, 0.0181157395, 0.0194677791, 0.0199935392, 0.0201388116", \
                        "0.0156690291, 0.0156030385, 0.0166316242, 0.0175590111, 0.0191224229, 0.0196606820, 0.0198607839", \
                        "0.0155370208, 0.0161756691, 0.0163641824, 0.0181226135, 0.0187427871, 0.0192038147, 0.0193889850", \
                        "0.0163658358, 0.0165897344, 0.0170601973, 0.0177806764, 0.0184724599, 0.0188732895, 0.0190712562", \
                        "0.0175717121, 0.0171793087, 0.0182473233, 0.0181212571, 0.0184614880, 0.0187158350, 0.0188943824", \
                        "0.0187866460, 0.0187102370, 0.0186897333, 0.0186555932, 0.0187515768, 0.0189497497, 0.0191540548");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&!C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0077987030, 0.0078714279, 0.0083085959, 0.0073913151, 0.0084310227, 0.0083884635, 0.0060171006", \
                        "0.0078715903, 0.0079060463, 0.0080614339, 0.0081980024, 0.0084227807, 0.0083455276, 0.0060539872", \
                        "0.0077474251, 0.0078126555, 0.0079810034, 0.0080005619, 0.0083997856, 0.0083789513, 0.0061349424", \
                        "0.0078079374, 0.0075761764, 0.0077120652, 0.0078570703, 0.0082257652, 0.0083002032, 0.0062829392", \
                        "0.0074472743, 0.0074791823, 0.0074274634, 0.0075668666, 0.0077842693, 0.0079084876, 0.0063351106", \
                        "0.0071761882, 0.0071814904, 0.0072763175, 0.0073405783, 0.0074959343, 0.0077072786, 0.0069935174", \
                        "0.0075289656, 0.0075011060, 0.0074635349, 0.0075194475, 0.0076192626, 0.0077643444, 0.0078383712");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0139831277, 0.0144627006, 0.0151881836, 0.0169803566, 0.0185880179, 0.0193124128, 0.0194589765", \
                        "0.0139373298, 0.0144319766, 0.0155173500, 0.0164057095, 0.0183736834, 0.0190847371, 0.0191725088", \
                        "0.0143196612, 0.0144860453, 0.0153090775, 0.0164415266, 0.0180459486, 0.0186940831, 0.0188661324", \
                        "0.0146261425, 0.0147708498, 0.0151963929, 0.0165671908, 0.0177099413, 0.0182827698, 0.0184262605", \
                        "0.0149212895, 0.0152006408, 0.0157640792, 0.0166048574, 0.0175411843, 0.0179884962, 0.0181580311", \
                        "0.0163770925, 0.0162068649, 0.0168964869, 0.0172355947, 0.0176551305, 0.0175994639, 0.0176539469", \
                        "0.0178617884, 0.0177876694, 0.0178132389, 0.0178470985, 0.0179449865, 0.0181258571, 0.0183183600");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "!A&B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0056050516, 0.0056985168, 0.0059251918, 0.0055598319, 0.0062543329, 0.0060721227, 0.0037378660", \
                        "0.0055763951, 0.0055564383, 0.0058171214, 0.0062129699, 0.0061428123, 0.0060105048, 0.0036666136", \
                        "0.0054401893, 0.0056255326, 0.0055815464, 0.0059867625, 0.0061139327, 0.0058843978, 0.0036751565", \
                        "0.0051802913, 0.0055022574, 0.0055783589, 0.0056712358, 0.0059159245, 0.0059163649, 0.0038342883", \
                        "0.0051237732, 0.0051515952, 0.0051360628, 0.0052762141, 0.0054672089, 0.0055938344, 0.0040445235", \
                        "0.0049681093, 0.0049038073, 0.0049292987, 0.0050549860, 0.0052387239, 0.0054395968, 0.0047566695", \
                        "0.0051637052, 0.0051602604, 0.0051568978, 0.0052049985, 0.0052833810, 0.0054484615, 0.0055216816");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0180995104, 0.0186041098, 0.0194422171, 0.0216710200, 0.0222465388, 0.0227739402, 0.0229761039", \
                        "0.0181470595, 0.0186555042, 0.0195939142, 0.0208238230, 0.0221958928, 0.0226024319, 0.0228197373", \
                        "0.0181925350, 0.0186780054, 0.0197519259, 0.0207733554, 0.0218767802, 0.0223728786, 0.0225743837", \
                        "0.0186364305, 0.0190434974, 0.0198286468, 0.0207397924, 0.0215377073, 0.0219520581, 0.0221686735", \
                        "0.0194682457, 0.0196633935, 0.0200938615, 0.0207115814, 0.0212604060, 0.0216302841, 0.0218641884", \
                        "0.0207273832, 0.0200264119, 0.0211683883, 0.0206712290, 0.0211305049, 0.0215617196, 0.0215842163", \
                        "0.0214775342, 0.0214156008, 0.0213702680, 0.0213690705, 0.0214515364, 0.0216708659, 0.0218950081");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&!B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0074565510, 0.0075462301, 0.0078452491, 0.0071378962, 0.0080769141, 0.0079963796, 0.0056766087", \
                        "0.0074890714, 0.0075913739, 0.0076475802, 0.0081260615, 0.0080603125, 0.0079176355, 0.0056584824", \
                        "0.0073463397, 0.0074250718, 0.0074027774, 0.0079603303, 0.0080029175, 0.0079963760, 0.0057630379", \
                        "0.0075137213, 0.0074120726, 0.0073536450, 0.0075574132, 0.0078892622, 0.0079568930, 0.0059775324", \
                        "0.0071146767, 0.0071605321, 0.0071542148, 0.0073167642, 0.0075128234, 0.0075957552, 0.0060143444", \
                        "0.0069429230, 0.0069758528, 0.0070257549, 0.0071016793, 0.0072292512, 0.0074362226, 0.0067099707", \
                        "0.0072639555, 0.0071997010, 0.0072708538, 0.0072751712, 0.0073800496, 0.0075308774, 0.0076044700");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0151451094, 0.0155839632, 0.0163383381, 0.0180546392, 0.0196233974, 0.0205128074, 0.0204386793", \
                        "0.0150644470, 0.0156091477, 0.0166934225, 0.0177970961, 0.0195080024, 0.0201860127, 0.0202831123", \
                        "0.0148803302, 0.0153733929, 0.0166390834, 0.0178915721, 0.0192435992, 0.0199269789, 0.0200329448", \
                        "0.0155333517, 0.0162298181, 0.0164212189, 0.0176293823, 0.0190647998, 0.0196068601, 0.0197902087", \
                        "0.0164229341, 0.0166783762, 0.0172318139, 0.0180686807, 0.0189831874, 0.0194345394, 0.0195898763", \
                        "0.0178906870, 0.0178769379, 0.0181088415, 0.0183991863, 0.0188844527, 0.0192647738, 0.0194406152", \
                        "0.0189814630, 0.0189224411, 0.0189306874, 0.0189780502, 0.0191073362, 0.0193188107, 0.0195010467");
                }
            }
        }
    }
}
