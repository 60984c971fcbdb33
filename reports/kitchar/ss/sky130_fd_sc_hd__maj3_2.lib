/* sky130_fd_sc_hd__maj3_2__ss_100C_1v60, written by python -m itty_carry.kitchar from build/kitchar/ss/sky130_fd_sc_hd__maj3_2.json */
library ("sky130_fd_sc_hd__maj3_2__ss_100C_1v60") {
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
    cell ("sky130_fd_sc_hd__maj3_2") {
        area : 11.2608000000;
        cell_leakage_power : 0.0274826400;
        leakage_power () {
            when : "!A&!B&!C";
            value : 0.0189548800;
        }
        leakage_power () {
            when : "!A&!B&C";
            value : 0.0236862400;
        }
        leakage_power () {
            when : "!A&B&!C";
            value : 0.0283673600;
        }
        leakage_power () {
            when : "!A&B&C";
            value : 0.0295400000;
        }
        leakage_power () {
            when : "A&!B&!C";
            value : 0.0190052800;
        }
        leakage_power () {
            when : "A&!B&C";
            value : 0.0376696000;
        }
        leakage_power () {
            when : "A&B&!C";
            value : 0.0336049600;
        }
        leakage_power () {
            when : "A&B&C";
            value : 0.0290328000;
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
            capacitance : 0.0032198812;
            rise_capacitance : 0.0032281062;
            fall_capacitance : 0.0032116562;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0032829969;
            rise_capacitance : 0.0033034875;
            fall_capacitance : 0.0032625062;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0040366000;
            rise_capacitance : 0.0040587000;
            fall_capacitance : 0.0040145000;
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
                    values("0.2535350000, 0.2625680000, 0.2815010000, 0.3186560000, 0.3929440000, 0.5562620000, 0.9533460000", \
                        "0.2589170000, 0.2679430000, 0.2868800000, 0.3240660000, 0.3980810000, 0.5602950000, 0.9573350000", \
                        "0.2705550000, 0.2795810000, 0.2985330000, 0.3358480000, 0.4103000000, 0.5727250000, 0.9695950000", \
                        "0.2956100000, 0.3046640000, 0.3236140000, 0.3609340000, 0.4352770000, 0.5985650000, 0.9953790000", \
                        "0.3525120000, 0.3616870000, 0.3805510000, 0.4179660000, 0.4921910000, 0.6553680000, 1.0522100000", \
                        "0.4759040000, 0.4854950000, 0.5052090000, 0.5434770000, 0.6181930000, 0.7814450000, 1.1783300000", \
                        "0.6915260000, 0.7024450000, 0.7249830000, 0.7674040000, 0.8468340000, 1.0128800000, 1.4105000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0530740000, 0.0594840000, 0.0739720000, 0.1071520000, 0.1872380000, 0.3957130000, 0.9438580000", \
                        "0.0530600000, 0.0594810000, 0.0739830000, 0.1071490000, 0.1870760000, 0.3956050000, 0.9437190000", \
                        "0.0531170000, 0.0595280000, 0.0740130000, 0.1072060000, 0.1872670000, 0.3955730000, 0.9436830000", \
                        "0.0533980000, 0.0598580000, 0.0742800000, 0.1075260000, 0.1873990000, 0.3954170000, 0.9436480000", \
                        "0.0547650000, 0.0607310000, 0.0755700000, 0.1083990000, 0.1873940000, 0.3955880000, 0.9436340000", \
                        "0.0592440000, 0.0658690000, 0.0794800000, 0.1120900000, 0.1896400000, 0.3961300000, 0.9436700000", \
                        "0.0743200000, 0.0801000000, 0.0941700000, 0.1257200000, 0.2012600000, 0.4030100000, 0.9451000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.4406070000, 0.4505900000, 0.4707200000, 0.5070240000, 0.5699260000, 0.6806770000, 0.8994800000", \
                        "0.4462900000, 0.4562710000, 0.4764370000, 0.5130820000, 0.5757080000, 0.6853600000, 0.9041560000", \
                        "0.4602070000, 0.4701920000, 0.4903700000, 0.5270840000, 0.5901740000, 0.7007800000, 0.9191080000", \
                        "0.4899250000, 0.4998940000, 0.5200680000, 0.5568730000, 0.6201760000, 0.7311910000, 0.9493590000", \
                        "0.5531850000, 0.5631450000, 0.5833620000, 0.6201420000, 0.6835550000, 0.7945290000, 1.0126500000", \
                        "0.6972900000, 0.7072250000, 0.7274170000, 0.7641950000, 0.8275330000, 0.9385810000, 1.1567100000", \
                        "1.0012000000, 1.0123800000, 1.0345700000, 1.0743100000, 1.1412300000, 1.2559900000, 1.4734000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0647590000, 0.0707100000, 0.0836630000, 0.1110220000, 0.1619790000, 0.2584530000, 0.4853550000", \
                        "0.0647550000, 0.0707060000, 0.0836660000, 0.1110020000, 0.1621360000, 0.2584340000, 0.4853240000", \
                        "0.0647690000, 0.0707300000, 0.0836860000, 0.1110670000, 0.1622950000, 0.2586210000, 0.4853220000", \
                        "0.0648790000, 0.0708670000, 0.0838430000, 0.1112830000, 0.1622270000, 0.2586940000, 0.4854140000", \
                        "0.0652870000, 0.0711850000, 0.0844540000, 0.1119870000, 0.1625890000, 0.2587420000, 0.4853700000", \
                        "0.0661900000, 0.0718700000, 0.0848900000, 0.1119000000, 0.1628700000, 0.2587500000, 0.4854000000", \
                        "0.0782800000, 0.0837700000, 0.0975200000, 0.1243000000, 0.1752800000, 0.2688100000, 0.4901400000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.2410110000, 0.2506530000, 0.2707160000, 0.3096840000, 0.3862950000, 0.5510990000, 0.9478430000", \
                        "0.2469170000, 0.2565540000, 0.2766320000, 0.3156740000, 0.3919090000, 0.5563880000, 0.9531700000", \
                        "0.2593060000, 0.2689390000, 0.2890230000, 0.3281000000, 0.4044380000, 0.5689540000, 0.9655290000", \
                        "0.2864970000, 0.2961190000, 0.3162110000, 0.3553070000, 0.4317850000, 0.5964460000, 0.9930560000", \
                        "0.3495110000, 0.3591600000, 0.3792100000, 0.4183630000, 0.4947480000, 0.6592790000, 1.0559500000", \
                        "0.4863270000, 0.4964880000, 0.5178460000, 0.5587400000, 0.6361860000, 0.8009330000, 1.1976500000", \
                        "0.6987440000, 0.7111290000, 0.7360960000, 0.7823800000, 0.8666920000, 1.0365400000, 1.4364800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0556770000, 0.0622820000, 0.0771160000, 0.1106720000, 0.1906800000, 0.3975450000, 0.9434140000", \
                        "0.0556580000, 0.0622600000, 0.0771030000, 0.1106530000, 0.1907210000, 0.3974490000, 0.9432670000", \
                        "0.0556600000, 0.0622960000, 0.0770770000, 0.1106750000, 0.1907260000, 0.3973820000, 0.9431720000", \
                        "0.0558690000, 0.0624420000, 0.0773790000, 0.1108230000, 0.1909300000, 0.3971700000, 0.9431120000", \
                        "0.0571340000, 0.0628610000, 0.0782190000, 0.1119650000, 0.1910380000, 0.3972580000, 0.9430850000", \
                        "0.0652180000, 0.0718200000, 0.0856100000, 0.1186000000, 0.1952600000, 0.3985800000, 0.9431000000", \
                        "0.0873200000, 0.0941100000, 0.1081600000, 0.1393900000, 0.2133600000, 0.4110000000, 0.9481400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.4031590000, 0.4133590000, 0.4342360000, 0.4732700000, 0.5421740000, 0.6611630000, 0.8862230000", \
                        "0.4084090000, 0.4186010000, 0.4394920000, 0.4785450000, 0.5470100000, 0.6652880000, 0.8900130000", \
                        "0.4188790000, 0.4290550000, 0.4499160000, 0.4889730000, 0.5575480000, 0.6762240000, 0.9004150000", \
                        "0.4439040000, 0.4540630000, 0.4749210000, 0.5139100000, 0.5824840000, 0.7014040000, 0.9251620000", \
                        "0.5072150000, 0.5173360000, 0.5381460000, 0.5770590000, 0.6457420000, 0.7645480000, 0.9883270000", \
                        "0.6656090000, 0.6758360000, 0.6965240000, 0.7352670000, 0.8033840000, 0.9220450000, 1.1465100000", \
                        "1.0014900000, 1.0133600000, 1.0367600000, 1.0788300000, 1.1509000000, 1.2756500000, 1.5029500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0646040000, 0.0710640000, 0.0853970000, 0.1157960000, 0.1709510000, 0.2711780000, 0.4984880000", \
                        "0.0645840000, 0.0710450000, 0.0853850000, 0.1157590000, 0.1709140000, 0.2710940000, 0.4984860000", \
                        "0.0645770000, 0.0710390000, 0.0853750000, 0.1157630000, 0.1710660000, 0.2709670000, 0.4983700000", \
                        "0.0646880000, 0.0711080000, 0.0854790000, 0.1157840000, 0.1710520000, 0.2711020000, 0.4983870000", \
                        "0.0653020000, 0.0715610000, 0.0857980000, 0.1158400000, 0.1709330000, 0.2710710000, 0.4982910000", \
                        "0.0657500000, 0.0724200000, 0.0861000000, 0.1161700000, 0.1709200000, 0.2708700000, 0.4981100000", \
                        "0.0853900000, 0.0917100000, 0.1056500000, 0.1341700000, 0.1887900000, 0.2876000000, 0.5072800000");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.2637150000, 0.2727480000, 0.2916650000, 0.3287540000, 0.4030520000, 0.5664460000, 0.9634610000", \
                        "0.2690550000, 0.2780840000, 0.2970130000, 0.3342220000, 0.4081340000, 0.5710570000, 0.9680970000", \
                        "0.2811080000, 0.2901350000, 0.3090690000, 0.3463350000, 0.4204120000, 0.5835180000, 0.9803260000", \
                        "0.3082400000, 0.3172760000, 0.3362150000, 0.3735180000, 0.4477740000, 0.6110240000, 1.0078700000", \
                        "0.3713180000, 0.3803230000, 0.3992530000, 0.4366430000, 0.5108440000, 0.6740120000, 1.0708800000", \
                        "0.5142170000, 0.5236350000, 0.5433820000, 0.5813220000, 0.6557750000, 0.8188520000, 1.2157600000", \
                        "0.7429350000, 0.7550780000, 0.7787020000, 0.8220660000, 0.9017800000, 1.0680400000, 1.4665600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0556800000, 0.0622810000, 0.0770930000, 0.1106750000, 0.1907260000, 0.3974720000, 0.9439690000", \
                        "0.0556580000, 0.0622620000, 0.0770870000, 0.1106310000, 0.1905990000, 0.3973340000, 0.9437930000", \
                        "0.0556840000, 0.0622530000, 0.0771070000, 0.1107390000, 0.1907550000, 0.3972910000, 0.9436780000", \
                        "0.0557940000, 0.0625370000, 0.0772950000, 0.1107840000, 0.1908400000, 0.3971340000, 0.9436740000", \
                        "0.0560360000, 0.0635960000, 0.0778280000, 0.1120670000, 0.1909610000, 0.3973150000, 0.9436240000", \
                        "0.0626740000, 0.0686320000, 0.0849280000, 0.1174600000, 0.1956300000, 0.3988900000, 0.9436300000", \
                        "0.0750700000, 0.0828400000, 0.0981400000, 0.1313200000, 0.2093400000, 0.4102000000, 0.9484300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.4567030000, 0.4667070000, 0.4868960000, 0.5233720000, 0.5867910000, 0.6976550000, 0.9125920000", \
                        "0.4613100000, 0.4713110000, 0.4915210000, 0.5282670000, 0.5911570000, 0.7009990000, 0.9160480000", \
                        "0.4715570000, 0.4815420000, 0.5017390000, 0.5385080000, 0.6016730000, 0.7122660000, 0.9269360000", \
                        "0.4964870000, 0.5064540000, 0.5266230000, 0.5633820000, 0.6266230000, 0.7376420000, 0.9523540000", \
                        "0.5594010000, 0.5693530000, 0.5893650000, 0.6261930000, 0.6895560000, 0.8005580000, 1.0152900000", \
                        "0.7161020000, 0.7259970000, 0.7461650000, 0.7829750000, 0.8462620000, 0.9572810000, 1.1720400000", \
                        "1.0638300000, 1.0754600000, 1.0980900000, 1.1384500000, 1.2056100000, 1.3200800000, 1.5364500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0646150000, 0.0710810000, 0.0854240000, 0.1158370000, 0.1710730000, 0.2711180000, 0.4984890000", \
                        "0.0646080000, 0.0710770000, 0.0854060000, 0.1158340000, 0.1711130000, 0.2711030000, 0.4985030000", \
                        "0.0646260000, 0.0710970000, 0.0854440000, 0.1158490000, 0.1710640000, 0.2711510000, 0.4983930000", \
                        "0.0647020000, 0.0711590000, 0.0855420000, 0.1158950000, 0.1712240000, 0.2710860000, 0.4984630000", \
                        "0.0651200000, 0.0714060000, 0.0859020000, 0.1159950000, 0.1709980000, 0.2711430000, 0.4983000000", \
                        "0.0657900000, 0.0719200000, 0.0859300000, 0.1161700000, 0.1708200000, 0.2708800000, 0.4981800000", \
                        "0.0802300000, 0.0848900000, 0.0987500000, 0.1275200000, 0.1841200000, 0.2861700000, 0.5080200000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B&C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0103204253, 0.0103462354, 0.0104797237, 0.0107134247, 0.0109991880, 0.0110504478, 0.0081590522", \
                        "0.0103240598, 0.0102818172, 0.0103767569, 0.0105053452, 0.0108869019, 0.0109057993, 0.0080768851", \
                        "0.0103259472, 0.0104377685, 0.0102549647, 0.0104771606, 0.0108156519, 0.0108517246, 0.0080756063", \
                        "0.0102108004, 0.0101524583, 0.0102410655, 0.0104159702, 0.0107709906, 0.0109053843, 0.0083072026", \
                        "0.0100423221, 0.0100971188, 0.0101477961, 0.0103379341, 0.0106695525, 0.0108543381, 0.0086718330", \
                        "0.0099524890, 0.0101053251, 0.0100627278, 0.0101199041, 0.0104533863, 0.0107131949, 0.0093236743", \
                        "0.0099778277, 0.0100266292, 0.0100593009, 0.0101468827, 0.0103054559, 0.0106176640, 0.0103947518");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0146519074, 0.0150936231, 0.0158815439, 0.0186785659, 0.0210294084, 0.0225196327, 0.0229492429", \
                        "0.0147657136, 0.0152119103, 0.0159428110, 0.0180394897, 0.0210045183, 0.0224868670, 0.0229312166", \
                        "0.0149962620, 0.0152271948, 0.0164576362, 0.0182996165, 0.0210052388, 0.0224763807, 0.0228406939", \
                        "0.0153394142, 0.0157655256, 0.0166988197, 0.0185892634, 0.0210647657, 0.0223756970, 0.0227736429", \
                        "0.0166491697, 0.0169724528, 0.0177285268, 0.0192802633, 0.0212283403, 0.0222788918, 0.0226652798", \
                        "0.0183903711, 0.0194350721, 0.0190178208, 0.0209236317, 0.0213166059, 0.0220451175, 0.0222895187", \
                        "0.0208731771, 0.0209847624, 0.0210294043, 0.0211729734, 0.0215706653, 0.0219182369, 0.0223089390");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&!C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0095444918, 0.0095070653, 0.0094805449, 0.0094179475, 0.0102277692, 0.0102870535, 0.0073732140", \
                        "0.0095218166, 0.0095418340, 0.0096883981, 0.0102812928, 0.0101018597, 0.0101241012, 0.0072594592", \
                        "0.0094195499, 0.0094852206, 0.0094617981, 0.0096911506, 0.0100312586, 0.0100373599, 0.0072492712", \
                        "0.0092582242, 0.0093509915, 0.0094466364, 0.0096261575, 0.0099982143, 0.0101273385, 0.0075094743", \
                        "0.0092350460, 0.0092790891, 0.0093328156, 0.0095118239, 0.0098548398, 0.0100333461, 0.0078524533", \
                        "0.0092123543, 0.0092625588, 0.0092020668, 0.0093070673, 0.0096114256, 0.0098637028, 0.0084719844", \
                        "0.0091864099, 0.0091087674, 0.0091975830, 0.0092918642, 0.0094435012, 0.0097462544, 0.0095188641");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0161780897, 0.0165906221, 0.0176576916, 0.0199249081, 0.0217462996, 0.0227905621, 0.0232337887", \
                        "0.0162643464, 0.0167592091, 0.0178328022, 0.0194668724, 0.0217066934, 0.0227608664, 0.0232172982", \
                        "0.0163245229, 0.0167321704, 0.0179749003, 0.0196018308, 0.0216925986, 0.0227377131, 0.0231304783", \
                        "0.0169178993, 0.0173641242, 0.0182369830, 0.0198416748, 0.0217044815, 0.0226619045, 0.0230709309", \
                        "0.0182547694, 0.0185197876, 0.0191758278, 0.0203838018, 0.0217797146, 0.0225531039, 0.0229608801", \
                        "0.0205994982, 0.0200964944, 0.0213683137, 0.0205222091, 0.0217580597, 0.0224760878, 0.0231173608", \
                        "0.0213894116, 0.0214782778, 0.0214411390, 0.0215275165, 0.0218562734, 0.0221877414, 0.0226121569");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A&C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0096767008, 0.0097195281, 0.0099719135, 0.0091350773, 0.0103925182, 0.0104300357, 0.0075279828", \
                        "0.0097442868, 0.0099269511, 0.0096654559, 0.0101811219, 0.0104115573, 0.0104504708, 0.0075580458", \
                        "0.0096165700, 0.0096641083, 0.0094376791, 0.0100293096, 0.0103530940, 0.0104278413, 0.0076014348", \
                        "0.0094071258, 0.0095947128, 0.0096904670, 0.0098939971, 0.0102528730, 0.0103573020, 0.0077361744", \
                        "0.0093104242, 0.0093476607, 0.0094138129, 0.0095968277, 0.0099040099, 0.0100842998, 0.0078772881", \
                        "0.0090313329, 0.0091128777, 0.0090843585, 0.0091242226, 0.0094461731, 0.0096418072, 0.0081686089", \
                        "0.0090370325, 0.0090169775, 0.0090098527, 0.0090638676, 0.0091702811, 0.0094320000, 0.0091395598");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0140763618, 0.0144773483, 0.0154272282, 0.0180095099, 0.0198819132, 0.0212959963, 0.0216862888", \
                        "0.0141628544, 0.0147381968, 0.0151887585, 0.0170827708, 0.0199166363, 0.0213161774, 0.0217181882", \
                        "0.0145078048, 0.0148160185, 0.0158848520, 0.0174677906, 0.0198666385, 0.0212330671, 0.0215881555", \
                        "0.0145385678, 0.0151689858, 0.0159753899, 0.0176169920, 0.0197676088, 0.0210135241, 0.0213814123", \
                        "0.0156995425, 0.0159828001, 0.0166699302, 0.0179925510, 0.0197082925, 0.0207076558, 0.0210847584", \
                        "0.0171201408, 0.0176613373, 0.0175706887, 0.0184636158, 0.0201732989, 0.0195536499, 0.0196582478", \
                        "0.0191877992, 0.0192375379, 0.0192979989, 0.0194313769, 0.0197526560, 0.0201318191, 0.0205335289");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&!C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0104709545, 0.0106053512, 0.0107393911, 0.0097463571, 0.0111569281, 0.0112095659, 0.0083346564", \
                        "0.0103827769, 0.0103054915, 0.0106134229, 0.0110255605, 0.0111771010, 0.0112383121, 0.0083649478", \
                        "0.0105444592, 0.0107547062, 0.0108292295, 0.0108318383, 0.0111419940, 0.0112072375, 0.0083994063", \
                        "0.0106475104, 0.0104386030, 0.0105393478, 0.0107301284, 0.0110563260, 0.0111948455, 0.0085824535", \
                        "0.0101694856, 0.0102332553, 0.0103025049, 0.0105112934, 0.0108024192, 0.0109835908, 0.0087588428", \
                        "0.0099188111, 0.0098651594, 0.0100355752, 0.0100712337, 0.0103270397, 0.0105482813, 0.0090708570", \
                        "0.0098040907, 0.0098008287, 0.0098242312, 0.0098987662, 0.0100468847, 0.0103103084, 0.0100212201");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0127037142, 0.0130725499, 0.0138892851, 0.0164400973, 0.0190746872, 0.0209890409, 0.0213920192", \
                        "0.0127366339, 0.0133738321, 0.0143271415, 0.0156208919, 0.0191141296, 0.0209941277, 0.0214063211", \
                        "0.0126622347, 0.0134592583, 0.0145412048, 0.0161952548, 0.0190683999, 0.0209086926, 0.0212642073", \
                        "0.0132471865, 0.0137352490, 0.0145803633, 0.0163818618, 0.0190144168, 0.0206617848, 0.0210352802", \
                        "0.0142282767, 0.0145336395, 0.0153154610, 0.0168584073, 0.0190164041, 0.0203592216, 0.0207231037", \
                        "0.0159615065, 0.0165047598, 0.0157750362, 0.0181681168, 0.0188619678, 0.0204693235, 0.0207883133", \
                        "0.0185198170, 0.0185794535, 0.0187124051, 0.0189541870, 0.0194202438, 0.0198484187, 0.0202254050");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "!A&B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0085549740, 0.0086459027, 0.0086367290, 0.0084603425, 0.0093055599, 0.0093504349, 0.0063704452", \
                        "0.0085337253, 0.0083056460, 0.0084133796, 0.0091835443, 0.0092330097, 0.0092410673, 0.0062896956", \
                        "0.0081598092, 0.0084048899, 0.0083956735, 0.0087916554, 0.0091515106, 0.0091422945, 0.0062884251", \
                        "0.0083130860, 0.0083599750, 0.0084603889, 0.0086517863, 0.0090574002, 0.0091512058, 0.0064902527", \
                        "0.0081214607, 0.0081231194, 0.0082246794, 0.0083663748, 0.0087240228, 0.0089022937, 0.0066946061", \
                        "0.0077964277, 0.0077848168, 0.0079623035, 0.0079954374, 0.0082907895, 0.0085349471, 0.0071482459", \
                        "0.0077868803, 0.0078001968, 0.0077420897, 0.0078425638, 0.0080095666, 0.0082993897, 0.0080752209");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0162670402, 0.0167617891, 0.0175503813, 0.0206250003, 0.0223352326, 0.0234753030, 0.0238951809", \
                        "0.0163623682, 0.0169006095, 0.0176868111, 0.0197711550, 0.0223542331, 0.0234582894, 0.0238977217", \
                        "0.0166152096, 0.0170437501, 0.0183366697, 0.0200677364, 0.0222922119, 0.0233765950, 0.0237518056", \
                        "0.0172178130, 0.0176602259, 0.0185541651, 0.0202511913, 0.0221715730, 0.0231398314, 0.0235460259", \
                        "0.0183603850, 0.0186635791, 0.0193323626, 0.0206107052, 0.0220376729, 0.0228320562, 0.0232388091", \
                        "0.0193612879, 0.0203059557, 0.0196954112, 0.0218386283, 0.0218560347, 0.0225276665, 0.0228173234", \
                        "0.0214862710, 0.0214411051, 0.0214882568, 0.0215688020, 0.0219358917, 0.0222044208, 0.0226302665");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&!B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0108316416, 0.0108697433, 0.0105957515, 0.0106791193, 0.0115007706, 0.0115165140, 0.0085588311", \
                        "0.0107085973, 0.0110794528, 0.0111136034, 0.0115263430, 0.0114762131, 0.0114954947, 0.0085645933", \
                        "0.0108828067, 0.0108061962, 0.0107689842, 0.0111128678, 0.0114214843, 0.0114839693, 0.0085991961", \
                        "0.0107668700, 0.0107233743, 0.0108162384, 0.0110048921, 0.0113243965, 0.0114343304, 0.0087582774", \
                        "0.0104524738, 0.0104744597, 0.0106086371, 0.0107962171, 0.0110806606, 0.0112574222, 0.0089693927", \
                        "0.0101512932, 0.0103919166, 0.0099584081, 0.0103938394, 0.0106669925, 0.0108860236, 0.0093329978", \
                        "0.0100919039, 0.0100453249, 0.0101788815, 0.0102299712, 0.0103515212, 0.0106370848, 0.0103120008");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0134525636, 0.0138394321, 0.0147035664, 0.0173959946, 0.0202974381, 0.0223489816, 0.0227409360", \
                        "0.0134823567, 0.0139233244, 0.0148358399, 0.0171289701, 0.0203117363, 0.0223382541, 0.0227540597", \
                        "0.0136910597, 0.0138394540, 0.0151311507, 0.0170926667, 0.0202618569, 0.0222394043, 0.0226035336", \
                        "0.0140844789, 0.0144283243, 0.0153598811, 0.0173253468, 0.0202407252, 0.0220595571, 0.0224202789", \
                        "0.0151819507, 0.0155158179, 0.0163110699, 0.0179691719, 0.0203435641, 0.0217915228, 0.0221526542", \
                        "0.0166995258, 0.0176090849, 0.0176682038, 0.0193024360, 0.0203325304, 0.0220853124, 0.0224652778", \
                        "0.0199257128, 0.0200286201, 0.0200812706, 0.0203693999, 0.0208487329, 0.0212821666, 0.0216397578");
                }
            }
        }
    }
}
