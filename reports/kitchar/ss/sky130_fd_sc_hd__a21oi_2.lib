/* sky130_fd_sc_hd__a21oi_2__ss_100C_1v60, written by python -m itty_carry.kitchar from build/kitchar/ss/sky130_fd_sc_hd__a21oi_2.json */
library ("sky130_fd_sc_hd__a21oi_2__ss_100C_1v60") {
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
    cell ("sky130_fd_sc_hd__a21oi_2") {
        area : 8.7584000000;
        cell_leakage_power : 0.0195242300;
        leakage_power () {
            when : "!A1&!A2&!B1";
            value : 0.0249308800;
        }
        leakage_power () {
            when : "!A1&!A2&B1";
            value : 0.0082647520;
        }
        leakage_power () {
            when : "!A1&A2&!B1";
            value : 0.0311473600;
        }
        leakage_power () {
            when : "!A1&A2&B1";
            value : 0.0082644960;
        }
        leakage_power () {
            when : "A1&!A2&!B1";
            value : 0.0394699200;
        }
        leakage_power () {
            when : "A1&!A2&B1";
            value : 0.0082646400;
        }
        leakage_power () {
            when : "A1&A2&!B1";
            value : 0.0278060800;
        }
        leakage_power () {
            when : "A1&A2&B1";
            value : 0.0080457120;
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
            capacitance : 0.0045621094;
            rise_capacitance : 0.0045366375;
            fall_capacitance : 0.0045875813;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0049508125;
            rise_capacitance : 0.0049459125;
            fall_capacitance : 0.0049557125;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0047170344;
            rise_capacitance : 0.0047145062;
            fall_capacitance : 0.0047195625;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A1&!B1)|(!A2&!B1))";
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
                    values("0.0978576000, 0.1069400000, 0.1291150000, 0.1832460000, 0.3175200000, 0.6552090000, 1.5052900000", \
                        "0.1020290000, 0.1112680000, 0.1338770000, 0.1888310000, 0.3235980000, 0.6608990000, 1.5112600000", \
                        "0.1145060000, 0.1236410000, 0.1462530000, 0.2017740000, 0.3379630000, 0.6766180000, 1.5274100000", \
                        "0.1465900000, 0.1554760000, 0.1776170000, 0.2327860000, 0.3695740000, 0.7097180000, 1.5613900000", \
                        "0.2120930000, 0.2222500000, 0.2458740000, 0.3006060000, 0.4368020000, 0.7773880000, 1.6302500000", \
                        "0.3216880000, 0.3359630000, 0.3684310000, 0.4388800000, 0.5853430000, 0.9255110000, 1.7791000000", \
                        "0.4929870000, 0.5171300000, 0.5706200000, 0.6785150000, 0.8810070000, 1.2648100000, 2.1194500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0599280000, 0.0712790000, 0.0998650000, 0.1717310000, 0.3523370000, 0.8067580000, 1.9516400000", \
                        "0.0600030000, 0.0713320000, 0.0998810000, 0.1717460000, 0.3523630000, 0.8067950000, 1.9516480000", \
                        "0.0601350000, 0.0714080000, 0.0999480000, 0.1717800000, 0.3524100000, 0.8067960000, 1.9516390000", \
                        "0.0604120000, 0.0717240000, 0.1000560000, 0.1718720000, 0.3523730000, 0.8067960000, 1.9516260000", \
                        "0.0714660000, 0.0811390000, 0.1068540000, 0.1740490000, 0.3525510000, 0.8068080000, 1.9516300000", \
                        "0.1052680000, 0.1169930000, 0.1444510000, 0.2089820000, 0.3680090000, 0.8068800000, 1.9516500000", \
                        "0.1833800000, 0.1987100000, 0.2331500000, 0.3086800000, 0.4704900000, 0.8564600000, 1.9520600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0429646000, 0.0471293000, 0.0571029000, 0.0805535000, 0.1368460000, 0.2749310000, 0.6191340000", \
                        "0.0474954000, 0.0516659000, 0.0616707000, 0.0852473000, 0.1412490000, 0.2789700000, 0.6231800000", \
                        "0.0587180000, 0.0628592000, 0.0728470000, 0.0965233000, 0.1527780000, 0.2905860000, 0.6348270000", \
                        "0.0852808000, 0.0898512000, 0.1001880000, 0.1233830000, 0.1797820000, 0.3180170000, 0.6623390000", \
                        "0.1255660000, 0.1324600000, 0.1481100000, 0.1807030000, 0.2430770000, 0.3811110000, 0.7254700000", \
                        "0.1788890000, 0.1901800000, 0.2142520000, 0.2647150000, 0.3605120000, 0.5276150000, 0.8714940000", \
                        "0.2367380000, 0.2536660000, 0.2917630000, 0.3717930000, 0.5226580000, 0.7827660000, 1.2101000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0378567000, 0.0424502000, 0.0539453000, 0.0826936000, 0.1550639000, 0.3371900000, 0.7963530000", \
                        "0.0376460000, 0.0422847000, 0.0538572000, 0.0826833000, 0.1549900000, 0.3372350000, 0.7962860000", \
                        "0.0366390000, 0.0413230000, 0.0533120000, 0.0825510000, 0.1551240000, 0.3371540000, 0.7962950000", \
                        "0.0446530000, 0.0484360000, 0.0581910000, 0.0843620000, 0.1550430000, 0.3371920000, 0.7963190000", \
                        "0.0685590000, 0.0740710000, 0.0859010000, 0.1111740000, 0.1683040000, 0.3374660000, 0.7962700000", \
                        "0.1118210000, 0.1193580000, 0.1371800000, 0.1726890000, 0.2401530000, 0.3796370000, 0.7978400000", \
                        "0.1897400000, 0.2026900000, 0.2306300000, 0.2857700000, 0.3840200000, 0.5557600000, 0.9001100000");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.1271810000, 0.1359480000, 0.1576930000, 0.2113180000, 0.3455270000, 0.6835490000, 1.5339400000", \
                        "0.1322360000, 0.1410920000, 0.1630460000, 0.2172450000, 0.3513960000, 0.6882660000, 1.5387600000", \
                        "0.1456020000, 0.1545220000, 0.1766480000, 0.2312910000, 0.3665080000, 0.7046010000, 1.5552700000", \
                        "0.1781750000, 0.1870920000, 0.2091960000, 0.2639540000, 0.3997290000, 0.7388190000, 1.5898800000", \
                        "0.2475070000, 0.2564890000, 0.2784460000, 0.3331080000, 0.4689810000, 0.8084170000, 1.6600400000", \
                        "0.3717350000, 0.3835340000, 0.4126940000, 0.4775460000, 0.6188830000, 0.9584460000, 1.8106000000", \
                        "0.5774990000, 0.5966230000, 0.6404960000, 0.7351180000, 0.9247440000, 1.2991700000, 2.1527800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0807880000, 0.0923050000, 0.1211930000, 0.1935030000, 0.3748060000, 0.8300410000, 1.9757460000", \
                        "0.0808070000, 0.0923180000, 0.1211930000, 0.1935230000, 0.3748080000, 0.8300400000, 1.9757290000", \
                        "0.0808520000, 0.0923630000, 0.1212260000, 0.1935510000, 0.3747680000, 0.8300380000, 1.9757410000", \
                        "0.0810060000, 0.0925030000, 0.1213580000, 0.1936560000, 0.3748530000, 0.8299450000, 1.9757300000", \
                        "0.0868030000, 0.0974690000, 0.1248920000, 0.1942650000, 0.3749170000, 0.8300030000, 1.9757100000", \
                        "0.1195260000, 0.1309490000, 0.1585690000, 0.2231870000, 0.3868240000, 0.8300500000, 1.9757400000", \
                        "0.1969100000, 0.2111600000, 0.2448700000, 0.3197500000, 0.4825700000, 0.8748100000, 1.9759000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0507728000, 0.0549327000, 0.0649183000, 0.0884109000, 0.1447820000, 0.2828750000, 0.6270790000", \
                        "0.0559144000, 0.0600807000, 0.0700856000, 0.0937062000, 0.1497870000, 0.2869290000, 0.6311430000", \
                        "0.0665987000, 0.0707670000, 0.0807996000, 0.1045300000, 0.1612470000, 0.2987000000, 0.6429320000", \
                        "0.0893702000, 0.0938404000, 0.1042310000, 0.1278840000, 0.1845360000, 0.3228020000, 0.6671190000", \
                        "0.1288230000, 0.1344130000, 0.1476940000, 0.1767800000, 0.2381680000, 0.3769980000, 0.7216440000", \
                        "0.1875980000, 0.1963860000, 0.2163610000, 0.2584290000, 0.3403910000, 0.4997500000, 0.8468520000", \
                        "0.2581300000, 0.2723740000, 0.3047840000, 0.3729920000, 0.5007350000, 0.7242170000, 1.1299400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0377069000, 0.0423185000, 0.0538582000, 0.0826764000, 0.1548911000, 0.3370990000, 0.7963520000", \
                        "0.0376421000, 0.0422735000, 0.0538160000, 0.0826364000, 0.1550840000, 0.3371140000, 0.7963610000", \
                        "0.0372910000, 0.0420110000, 0.0537190000, 0.0826770000, 0.1549580000, 0.3371550000, 0.7963510000", \
                        "0.0413310000, 0.0456450000, 0.0562670000, 0.0838590000, 0.1553210000, 0.3372360000, 0.7963540000", \
                        "0.0578080000, 0.0627090000, 0.0735790000, 0.0997170000, 0.1636490000, 0.3379530000, 0.7963200000", \
                        "0.0923900000, 0.0989040000, 0.1121840000, 0.1424600000, 0.2087250000, 0.3641870000, 0.7986300000", \
                        "0.1619100000, 0.1707400000, 0.1909800000, 0.2329400000, 0.3149300000, 0.4804400000, 0.8645700000");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0909713000, 0.1000510000, 0.1224170000, 0.1770080000, 0.3122410000, 0.6507720000, 1.5013700000", \
                        "0.0941920000, 0.1033180000, 0.1258620000, 0.1810840000, 0.3165650000, 0.6544790000, 1.5054300000", \
                        "0.1047480000, 0.1138270000, 0.1363490000, 0.1918300000, 0.3283050000, 0.6676050000, 1.5190500000", \
                        "0.1337300000, 0.1426630000, 0.1649260000, 0.2201120000, 0.3568260000, 0.6973320000, 1.5496700000", \
                        "0.2032760000, 0.2132570000, 0.2364210000, 0.2902340000, 0.4263170000, 0.7666920000, 1.6198400000", \
                        "0.3200050000, 0.3360870000, 0.3725720000, 0.4476780000, 0.5916690000, 0.9303600000, 1.7829400000", \
                        "0.5072870000, 0.5326820000, 0.5897400000, 0.7088320000, 0.9311800000, 1.3143600000, 2.1636600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0806104000, 0.0921735000, 0.1211275000, 0.1935240000, 0.3747770000, 0.8299800000, 1.9757520000", \
                        "0.0805451000, 0.0921290000, 0.1211160000, 0.1935180000, 0.3747450000, 0.8300400000, 1.9757460000", \
                        "0.0803610000, 0.0920060000, 0.1210780000, 0.1935070000, 0.3748380000, 0.8300430000, 1.9757480000", \
                        "0.0797460000, 0.0911170000, 0.1204430000, 0.1935440000, 0.3749380000, 0.8299730000, 1.9757300000", \
                        "0.1009450000, 0.1101250000, 0.1334200000, 0.1975740000, 0.3747080000, 0.8299770000, 1.9757150000", \
                        "0.1561200000, 0.1685920000, 0.1963080000, 0.2557590000, 0.3988360000, 0.8298500000, 1.9757100000", \
                        "0.2512800000, 0.2710800000, 0.3138500000, 0.3988300000, 0.5555000000, 0.9003600000, 1.9756800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0189977000, 0.0210321000, 0.0259376000, 0.0378116000, 0.0676868000, 0.1426540000, 0.3315090000", \
                        "0.0242352000, 0.0263323000, 0.0313907000, 0.0435171000, 0.0731993000, 0.1477640000, 0.3366750000", \
                        "0.0352723000, 0.0380443000, 0.0439579000, 0.0563220000, 0.0863497000, 0.1611320000, 0.3500060000", \
                        "0.0509237000, 0.0554608000, 0.0651500000, 0.0835517000, 0.1161120000, 0.1912960000, 0.3803550000", \
                        "0.0708714000, 0.0783930000, 0.0944482000, 0.1244780000, 0.1760350000, 0.2604060000, 0.4493420000", \
                        "0.0913392000, 0.1037710000, 0.1299890000, 0.1800120000, 0.2644210000, 0.3979400000, 0.6086950000", \
                        "0.0943493000, 0.1152750000, 0.1596900000, 0.2430760000, 0.3829900000, 0.6009970000, 0.9317480000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0156715000, 0.0185654000, 0.0257487000, 0.0428377000, 0.0836861000, 0.1837516000, 0.4352360000", \
                        "0.0157181000, 0.0186011000, 0.0257374000, 0.0428234000, 0.0837214000, 0.1835110000, 0.4352040000", \
                        "0.0211697000, 0.0230070000, 0.0282842000, 0.0437110000, 0.0837670000, 0.1838200000, 0.4352150000", \
                        "0.0384110000, 0.0401890000, 0.0448180000, 0.0555150000, 0.0878480000, 0.1835740000, 0.4352150000", \
                        "0.0697640000, 0.0722910000, 0.0777540000, 0.0919850000, 0.1205250000, 0.1953910000, 0.4351460000", \
                        "0.1268510000, 0.1303790000, 0.1382550000, 0.1571880000, 0.1968030000, 0.2722130000, 0.4616790000", \
                        "0.2300900000, 0.2352000000, 0.2476800000, 0.2767400000, 0.3361600000, 0.4455600000, 0.6372500000");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0169195441, 0.0169989359, 0.0170925239, 0.0162354984, 0.0171122797, 0.0161239981, 0.0131236601", \
                        "0.0166124555, 0.0167055813, 0.0169538942, 0.0163614856, 0.0170006338, 0.0161372685, 0.0131599315", \
                        "0.0162202463, 0.0162913810, 0.0164375177, 0.0167786127, 0.0167938996, 0.0159680149, 0.0130305148", \
                        "0.0160970391, 0.0161211260, 0.0162437397, 0.0163502035, 0.0164157203, 0.0157486950, 0.0129512908", \
                        "0.0158047059, 0.0158671375, 0.0159411910, 0.0160799447, 0.0161510030, 0.0156782215, 0.0131020527", \
                        "0.0157987823, 0.0158288002, 0.0158687598, 0.0158552157, 0.0160376104, 0.0157090298, 0.0134806778", \
                        "0.0158052497, 0.0158006327, 0.0158255215, 0.0158109922, 0.0159372573, 0.0157868784, 0.0140552311");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0025057898, 0.0023970997, 0.0023868294, 0.0039508614, 0.0029547366, 0.0031676186, 0.0033819673", \
                        "0.0026348041, 0.0029555289, 0.0021898157, 0.0030832501, 0.0027569828, 0.0029666078, 0.0031953605", \
                        "0.0021299895, 0.0022058732, 0.0023381598, 0.0021846615, 0.0025755010, 0.0028055766, 0.0030589618", \
                        "0.0016898375, 0.0017194323, 0.0018336564, 0.0021346036, 0.0023969183, 0.0026892352, 0.0029613535", \
                        "0.0015247955, 0.0015051495, 0.0016061412, 0.0018357653, 0.0021699385, 0.0025383152, 0.0028630758", \
                        "0.0014457034, 0.0014803267, 0.0015332842, 0.0017087276, 0.0019181599, 0.0023005347, 0.0026774267", \
                        "0.0021922308, 0.0021852531, 0.0021554645, 0.0021540487, 0.0021532695, 0.0023756830, 0.0027240264");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0212561495, 0.0212756659, 0.0212782971, 0.0204072530, 0.0211018541, 0.0201182341, 0.0171549284", \
                        "0.0210639687, 0.0210893274, 0.0212095198, 0.0202489534, 0.0209540285, 0.0199893148, 0.0170130867", \
                        "0.0207959378, 0.0208144239, 0.0208749073, 0.0209956371, 0.0208369078, 0.0198819866, 0.0169124108", \
                        "0.0206884359, 0.0207425993, 0.0207964539, 0.0207776751, 0.0206382885, 0.0197741620, 0.0168874232", \
                        "0.0204585807, 0.0205096585, 0.0205559470, 0.0206551858, 0.0205946822, 0.0199081960, 0.0171564258", \
                        "0.0204745035, 0.0204983248, 0.0205344111, 0.0205298668, 0.0206660792, 0.0201901072, 0.0177351565", \
                        "0.0204349829, 0.0204453799, 0.0204855744, 0.0204984661, 0.0206593916, 0.0204687765, 0.0185728852");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0025149931, 0.0023067565, 0.0027170084, 0.0030667828, 0.0028591044, 0.0030678730, 0.0032833058", \
                        "0.0027117973, 0.0023311724, 0.0020405111, 0.0030619586, 0.0026500273, 0.0028490503, 0.0030785903", \
                        "0.0027741975, 0.0022752605, 0.0018671403, 0.0022591529, 0.0024922205, 0.0026919431, 0.0029400062", \
                        "0.0016359657, 0.0016915239, 0.0017797548, 0.0020428003, 0.0023229827, 0.0025952921, 0.0028487658", \
                        "0.0014628597, 0.0014353392, 0.0015707811, 0.0017578151, 0.0021094077, 0.0024428887, 0.0027452935", \
                        "0.0012392914, 0.0012705206, 0.0013341101, 0.0015438449, 0.0017998682, 0.0021918619, 0.0025565245", \
                        "0.0014426436, 0.0014644787, 0.0014976222, 0.0016026315, 0.0017588501, 0.0021281448, 0.0025459764");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "!A1&!A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0126469319, 0.0127501338, 0.0128878757, 0.0123811633, 0.0131878394, 0.0132086071, 0.0130032747", \
                        "0.0122860777, 0.0123841977, 0.0126445605, 0.0124243543, 0.0130540393, 0.0131444393, 0.0129967269", \
                        "0.0119442650, 0.0119924294, 0.0120818983, 0.0126749587, 0.0127406346, 0.0128352789, 0.0127488761", \
                        "0.0119017074, 0.0119072578, 0.0120244927, 0.0121286891, 0.0124020387, 0.0126956710, 0.0127343272", \
                        "0.0117677959, 0.0118220056, 0.0118528600, 0.0119205766, 0.0121275065, 0.0124074260, 0.0125645282", \
                        "0.0121119485, 0.0121021189, 0.0120781487, 0.0120152547, 0.0120946796, 0.0122516145, 0.0124091123", \
                        "0.0130543665, 0.0129985240, 0.0128777037, 0.0126922412, 0.0125222079, 0.0123282051, 0.0122308907");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("-0.0018482222, -0.0017146755, -0.0014566539, -0.0000549480, -0.0013911889, -0.0013726707, -0.0013701473", \
                        "-0.0020683714, -0.0019550930, -0.0018244200, -0.0010346586, -0.0013980398, -0.0013343201, -0.0013008398", \
                        "-0.0024098215, -0.0022349880, -0.0020239730, -0.0022779717, -0.0015054493, -0.0013547551, -0.0012851786", \
                        "-0.0029194147, -0.0027516497, -0.0025778093, -0.0021389864, -0.0017237912, -0.0014402224, -0.0012818099", \
                        "-0.0030212369, -0.0029618367, -0.0028303671, -0.0025793503, -0.0021147798, -0.0016626056, -0.0013863939", \
                        "-0.0027821829, -0.0028027094, -0.0027757693, -0.0026772132, -0.0024716970, -0.0022482280, -0.0014521328", \
                        "-0.0017647304, -0.0018234438, -0.0019474778, -0.0021044212, -0.0022483551, -0.0021337284, -0.0017398006");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "!A1&A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0126481743, 0.0127480664, 0.0128786474, 0.0123264906, 0.0129167133, 0.0120234003, 0.0090613631", \
                        "0.0122858196, 0.0123861429, 0.0126390754, 0.0123805698, 0.0127934197, 0.0119837742, 0.0090775488", \
                        "0.0119442791, 0.0119922092, 0.0120771684, 0.0126395064, 0.0125109690, 0.0117470611, 0.0089128291", \
                        "0.0118473600, 0.0119424746, 0.0120389960, 0.0121059189, 0.0122140416, 0.0116573795, 0.0089769809", \
                        "0.0117565993, 0.0118176301, 0.0118374205, 0.0119252177, 0.0119871029, 0.0115082540, 0.0090195072", \
                        "0.0120883926, 0.0120664424, 0.0120457726, 0.0119898488, 0.0120284569, 0.0115998868, 0.0093185930", \
                        "0.0129892758, 0.0129313631, 0.0128259199, 0.0126472705, 0.0124796528, 0.0120146331, 0.0099850839");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("-0.0013822076, -0.0012906704, -0.0007016464, -0.0007504385, -0.0013527876, -0.0013302208, -0.0013279723", \
                        "-0.0019642582, -0.0018477155, -0.0017828708, -0.0011435611, -0.0013196911, -0.0012448495, -0.0012123989", \
                        "-0.0022791394, -0.0021057488, -0.0018199380, -0.0017651751, -0.0013632351, -0.0012237454, -0.0011568222", \
                        "-0.0027867785, -0.0026148993, -0.0024189084, -0.0019508316, -0.0015397553, -0.0012504398, -0.0011065590", \
                        "-0.0029297526, -0.0028661457, -0.0027125766, -0.0024070804, -0.0019061722, -0.0014520873, -0.0011773290", \
                        "-0.0027541729, -0.0027649342, -0.0027232773, -0.0025849011, -0.0023190683, -0.0019285676, -0.0014282441", \
                        "-0.0017906856, -0.0018427765, -0.0019579755, -0.0020879828, -0.0021859326, -0.0019794953, -0.0015485513");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "A1&!A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("0.0169726822, 0.0170283485, 0.0170915716, 0.0164912403, 0.0170710105, 0.0161713814, 0.0132366163", \
                        "0.0166951560, 0.0167537884, 0.0169409195, 0.0165968334, 0.0169663026, 0.0161409824, 0.0132559037", \
                        "0.0163253966, 0.0163535238, 0.0164001431, 0.0169093119, 0.0167128539, 0.0159152298, 0.0130950085", \
                        "0.0162105548, 0.0162265156, 0.0163224395, 0.0163743309, 0.0164447243, 0.0158467318, 0.0131673337", \
                        "0.0159913419, 0.0160295971, 0.0160670925, 0.0161646550, 0.0162288269, 0.0157247409, 0.0132281052", \
                        "0.0162627473, 0.0162282186, 0.0162320446, 0.0162147281, 0.0162767099, 0.0158500668, 0.0135587500", \
                        "0.0170818304, 0.0170526938, 0.0169789887, 0.0168458227, 0.0167289545, 0.0163057227, 0.0142743890");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012602200, 0.0031763200, 0.0080057400, 0.0201780000, 0.0508576000, 0.1281840000");
                    values("-0.0013777726, -0.0012845834, -0.0006772915, -0.0007322919, -0.0013457257, -0.0013285970, -0.0013243630", \
                        "-0.0019623446, -0.0018435702, -0.0017688274, -0.0011398791, -0.0013200767, -0.0012428555, -0.0012091251", \
                        "-0.0022787143, -0.0021028444, -0.0018217811, -0.0017623823, -0.0013569747, -0.0012213201, -0.0011535177", \
                        "-0.0027797912, -0.0026040972, -0.0024415371, -0.0019423677, -0.0015411824, -0.0012468848, -0.0011038055", \
                        "-0.0028991834, -0.0028334847, -0.0026806834, -0.0024200300, -0.0019040501, -0.0014494494, -0.0011748099", \
                        "-0.0027647264, -0.0027454652, -0.0027231667, -0.0025782127, -0.0023127132, -0.0019013299, -0.0014124514", \
                        "-0.0018083601, -0.0018529480, -0.0019649377, -0.0020869297, -0.0021841318, -0.0019774014, -0.0015502039");
                }
            }
        }
    }
}
