/* ==============================================================================
 * verilog_central.lib : made-up Liberty of the central cells
 * ============================================================================== */

/* Delay tables are base + 0.012 i + 0.004 j^2 ns at index point (i, j), so the
 * range is base to base + 0.216 ns, and the reference point of the specify
 * delays (0.122474 ns, 0.00912787 pF) lies between i = 3 and 4 and between
 * j = 3 and 4. */

library ("verilog_central") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");

    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("emtal_nand2_1") {
        area : 3.2844;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A & B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0201, 0.0241, 0.0361, 0.0561, 0.0841, 0.1201, 0.1641", \
                            "0.0321, 0.0361, 0.0481, 0.0681, 0.0961, 0.1321, 0.1761", \
                            "0.0441, 0.0481, 0.0601, 0.0801, 0.1081, 0.1441, 0.1881", \
                            "0.0561, 0.0601, 0.0721, 0.0921, 0.1201, 0.1561, 0.2001", \
                            "0.0681, 0.0721, 0.0841, 0.1041, 0.1321, 0.1681, 0.2121", \
                            "0.0801, 0.0841, 0.0961, 0.1161, 0.1441, 0.1801, 0.2241", \
                            "0.0921, 0.0961, 0.1081, 0.1281, 0.1561, 0.1921, 0.2361");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0152, 0.0192, 0.0312, 0.0512, 0.0792, 0.1152, 0.1592", \
                            "0.0272, 0.0312, 0.0432, 0.0632, 0.0912, 0.1272, 0.1712", \
                            "0.0392, 0.0432, 0.0552, 0.0752, 0.1032, 0.1392, 0.1832", \
                            "0.0512, 0.0552, 0.0672, 0.0872, 0.1152, 0.1512, 0.1952", \
                            "0.0632, 0.0672, 0.0792, 0.0992, 0.1272, 0.1632, 0.2072", \
                            "0.0752, 0.0792, 0.0912, 0.1112, 0.1392, 0.1752, 0.2192", \
                            "0.0872, 0.0912, 0.1032, 0.1232, 0.1512, 0.1872, 0.2312");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0233, 0.0273, 0.0393, 0.0593, 0.0873, 0.1233, 0.1673", \
                            "0.0353, 0.0393, 0.0513, 0.0713, 0.0993, 0.1353, 0.1793", \
                            "0.0473, 0.0513, 0.0633, 0.0833, 0.1113, 0.1473, 0.1913", \
                            "0.0593, 0.0633, 0.0753, 0.0953, 0.1233, 0.1593, 0.2033", \
                            "0.0713, 0.0753, 0.0873, 0.1073, 0.1353, 0.1713, 0.2153", \
                            "0.0833, 0.0873, 0.0993, 0.1193, 0.1473, 0.1833, 0.2273", \
                            "0.0953, 0.0993, 0.1113, 0.1313, 0.1593, 0.1953, 0.2393");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0187, 0.0227, 0.0347, 0.0547, 0.0827, 0.1187, 0.1627", \
                            "0.0307, 0.0347, 0.0467, 0.0667, 0.0947, 0.1307, 0.1747", \
                            "0.0427, 0.0467, 0.0587, 0.0787, 0.1067, 0.1427, 0.1867", \
                            "0.0547, 0.0587, 0.0707, 0.0907, 0.1187, 0.1547, 0.1987", \
                            "0.0667, 0.0707, 0.0827, 0.1027, 0.1307, 0.1667, 0.2107", \
                            "0.0787, 0.0827, 0.0947, 0.1147, 0.1427, 0.1787, 0.2227", \
                            "0.0907, 0.0947, 0.1067, 0.1267, 0.1547, 0.1907, 0.2347");
                }
            }
        }
    }

    cell ("emtal_aoi21_1") {
        area : 5.474;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 & A2) | B1)";
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0312, 0.0352, 0.0472, 0.0672, 0.0952, 0.1312, 0.1752", \
                            "0.0432, 0.0472, 0.0592, 0.0792, 0.1072, 0.1432, 0.1872", \
                            "0.0552, 0.0592, 0.0712, 0.0912, 0.1192, 0.1552, 0.1992", \
                            "0.0672, 0.0712, 0.0832, 0.1032, 0.1312, 0.1672, 0.2112", \
                            "0.0792, 0.0832, 0.0952, 0.1152, 0.1432, 0.1792, 0.2232", \
                            "0.0912, 0.0952, 0.1072, 0.1272, 0.1552, 0.1912, 0.2352", \
                            "0.1032, 0.1072, 0.1192, 0.1392, 0.1672, 0.2032, 0.2472");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0144, 0.0184, 0.0304, 0.0504, 0.0784, 0.1144, 0.1584", \
                            "0.0264, 0.0304, 0.0424, 0.0624, 0.0904, 0.1264, 0.1704", \
                            "0.0384, 0.0424, 0.0544, 0.0744, 0.1024, 0.1384, 0.1824", \
                            "0.0504, 0.0544, 0.0664, 0.0864, 0.1144, 0.1504, 0.1944", \
                            "0.0624, 0.0664, 0.0784, 0.0984, 0.1264, 0.1624, 0.2064", \
                            "0.0744, 0.0784, 0.0904, 0.1104, 0.1384, 0.1744, 0.2184", \
                            "0.0864, 0.0904, 0.1024, 0.1224, 0.1504, 0.1864, 0.2304");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0345, 0.0385, 0.0505, 0.0705, 0.0985, 0.1345, 0.1785", \
                            "0.0465, 0.0505, 0.0625, 0.0825, 0.1105, 0.1465, 0.1905", \
                            "0.0585, 0.0625, 0.0745, 0.0945, 0.1225, 0.1585, 0.2025", \
                            "0.0705, 0.0745, 0.0865, 0.1065, 0.1345, 0.1705, 0.2145", \
                            "0.0825, 0.0865, 0.0985, 0.1185, 0.1465, 0.1825, 0.2265", \
                            "0.0945, 0.0985, 0.1105, 0.1305, 0.1585, 0.1945, 0.2385", \
                            "0.1065, 0.1105, 0.1225, 0.1425, 0.1705, 0.2065, 0.2505");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0161, 0.0201, 0.0321, 0.0521, 0.0801, 0.1161, 0.1601", \
                            "0.0281, 0.0321, 0.0441, 0.0641, 0.0921, 0.1281, 0.1721", \
                            "0.0401, 0.0441, 0.0561, 0.0761, 0.1041, 0.1401, 0.1841", \
                            "0.0521, 0.0561, 0.0681, 0.0881, 0.1161, 0.1521, 0.1961", \
                            "0.0641, 0.0681, 0.0801, 0.1001, 0.1281, 0.1641, 0.2081", \
                            "0.0761, 0.0801, 0.0921, 0.1121, 0.1401, 0.1761, 0.2201", \
                            "0.0881, 0.0921, 0.1041, 0.1241, 0.1521, 0.1881, 0.2321");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0298, 0.0338, 0.0458, 0.0658, 0.0938, 0.1298, 0.1738", \
                            "0.0418, 0.0458, 0.0578, 0.0778, 0.1058, 0.1418, 0.1858", \
                            "0.0538, 0.0578, 0.0698, 0.0898, 0.1178, 0.1538, 0.1978", \
                            "0.0658, 0.0698, 0.0818, 0.1018, 0.1298, 0.1658, 0.2098", \
                            "0.0778, 0.0818, 0.0938, 0.1138, 0.1418, 0.1778, 0.2218", \
                            "0.0898, 0.0938, 0.1058, 0.1258, 0.1538, 0.1898, 0.2338", \
                            "0.1018, 0.1058, 0.1178, 0.1378, 0.1658, 0.2018, 0.2458");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0213, 0.0253, 0.0373, 0.0573, 0.0853, 0.1213, 0.1653", \
                            "0.0333, 0.0373, 0.0493, 0.0693, 0.0973, 0.1333, 0.1773", \
                            "0.0453, 0.0493, 0.0613, 0.0813, 0.1093, 0.1453, 0.1893", \
                            "0.0573, 0.0613, 0.0733, 0.0933, 0.1213, 0.1573, 0.2013", \
                            "0.0693, 0.0733, 0.0853, 0.1053, 0.1333, 0.1693, 0.2133", \
                            "0.0813, 0.0853, 0.0973, 0.1173, 0.1453, 0.1813, 0.2253", \
                            "0.0933, 0.0973, 0.1093, 0.1293, 0.1573, 0.1933, 0.2373");
                }
            }
        }
    }

    cell ("emtal_oai21_1") {
        area : 4.3792;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 | A2) & B1)";
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0276, 0.0316, 0.0436, 0.0636, 0.0916, 0.1276, 0.1716", \
                            "0.0396, 0.0436, 0.0556, 0.0756, 0.1036, 0.1396, 0.1836", \
                            "0.0516, 0.0556, 0.0676, 0.0876, 0.1156, 0.1516, 0.1956", \
                            "0.0636, 0.0676, 0.0796, 0.0996, 0.1276, 0.1636, 0.2076", \
                            "0.0756, 0.0796, 0.0916, 0.1116, 0.1396, 0.1756, 0.2196", \
                            "0.0876, 0.0916, 0.1036, 0.1236, 0.1516, 0.1876, 0.2316", \
                            "0.0996, 0.1036, 0.1156, 0.1356, 0.1636, 0.1996, 0.2436");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0221, 0.0261, 0.0381, 0.0581, 0.0861, 0.1221, 0.1661", \
                            "0.0341, 0.0381, 0.0501, 0.0701, 0.0981, 0.1341, 0.1781", \
                            "0.0461, 0.0501, 0.0621, 0.0821, 0.1101, 0.1461, 0.1901", \
                            "0.0581, 0.0621, 0.0741, 0.0941, 0.1221, 0.1581, 0.2021", \
                            "0.0701, 0.0741, 0.0861, 0.1061, 0.1341, 0.1701, 0.2141", \
                            "0.0821, 0.0861, 0.0981, 0.1181, 0.1461, 0.1821, 0.2261", \
                            "0.0941, 0.0981, 0.1101, 0.1301, 0.1581, 0.1941, 0.2381");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0291, 0.0331, 0.0451, 0.0651, 0.0931, 0.1291, 0.1731", \
                            "0.0411, 0.0451, 0.0571, 0.0771, 0.1051, 0.1411, 0.1851", \
                            "0.0531, 0.0571, 0.0691, 0.0891, 0.1171, 0.1531, 0.1971", \
                            "0.0651, 0.0691, 0.0811, 0.1011, 0.1291, 0.1651, 0.2091", \
                            "0.0771, 0.0811, 0.0931, 0.1131, 0.1411, 0.1771, 0.2211", \
                            "0.0891, 0.0931, 0.1051, 0.1251, 0.1531, 0.1891, 0.2331", \
                            "0.1011, 0.1051, 0.1171, 0.1371, 0.1651, 0.2011, 0.2451");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0239, 0.0279, 0.0399, 0.0599, 0.0879, 0.1239, 0.1679", \
                            "0.0359, 0.0399, 0.0519, 0.0719, 0.0999, 0.1359, 0.1799", \
                            "0.0479, 0.0519, 0.0639, 0.0839, 0.1119, 0.1479, 0.1919", \
                            "0.0599, 0.0639, 0.0759, 0.0959, 0.1239, 0.1599, 0.2039", \
                            "0.0719, 0.0759, 0.0879, 0.1079, 0.1359, 0.1719, 0.2159", \
                            "0.0839, 0.0879, 0.0999, 0.1199, 0.1479, 0.1839, 0.2279", \
                            "0.0959, 0.0999, 0.1119, 0.1319, 0.1599, 0.1959, 0.2399");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0187, 0.0227, 0.0347, 0.0547, 0.0827, 0.1187, 0.1627", \
                            "0.0307, 0.0347, 0.0467, 0.0667, 0.0947, 0.1307, 0.1747", \
                            "0.0427, 0.0467, 0.0587, 0.0787, 0.1067, 0.1427, 0.1867", \
                            "0.0547, 0.0587, 0.0707, 0.0907, 0.1187, 0.1547, 0.1987", \
                            "0.0667, 0.0707, 0.0827, 0.1027, 0.1307, 0.1667, 0.2107", \
                            "0.0787, 0.0827, 0.0947, 0.1147, 0.1427, 0.1787, 0.2227", \
                            "0.0907, 0.0947, 0.1067, 0.1267, 0.1547, 0.1907, 0.2347");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0264, 0.0304, 0.0424, 0.0624, 0.0904, 0.1264, 0.1704", \
                            "0.0384, 0.0424, 0.0544, 0.0744, 0.1024, 0.1384, 0.1824", \
                            "0.0504, 0.0544, 0.0664, 0.0864, 0.1144, 0.1504, 0.1944", \
                            "0.0624, 0.0664, 0.0784, 0.0984, 0.1264, 0.1624, 0.2064", \
                            "0.0744, 0.0784, 0.0904, 0.1104, 0.1384, 0.1744, 0.2184", \
                            "0.0864, 0.0904, 0.1024, 0.1224, 0.1504, 0.1864, 0.2304", \
                            "0.0984, 0.1024, 0.1144, 0.1344, 0.1624, 0.1984, 0.2424");
                }
            }
        }
    }

    cell ("emtal_th23w2_1") {
        area : 8.7584;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        statetable ("A B C", "IQ") {
            table : "H - - : - : H, \
                     - H H : - : H, \
                     L L L : - : L, \
                     L H L : - : N, \
                     L L H : - : N";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("Z") {
            direction : "output";
            internal_node : "IQ";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B & !C";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0300, 0.0340, 0.0460, 0.0660, 0.0940, 0.1300, 0.1740", \
                            "0.0420, 0.0460, 0.0580, 0.0780, 0.1060, 0.1420, 0.1860", \
                            "0.0540, 0.0580, 0.0700, 0.0900, 0.1180, 0.1540, 0.1980", \
                            "0.0660, 0.0700, 0.0820, 0.1020, 0.1300, 0.1660, 0.2100", \
                            "0.0780, 0.0820, 0.0940, 0.1140, 0.1420, 0.1780, 0.2220", \
                            "0.0900, 0.0940, 0.1060, 0.1260, 0.1540, 0.1900, 0.2340", \
                            "0.1020, 0.1060, 0.1180, 0.1380, 0.1660, 0.2020, 0.2460");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0400, 0.0440, 0.0560, 0.0760, 0.1040, 0.1400, 0.1840", \
                            "0.0520, 0.0560, 0.0680, 0.0880, 0.1160, 0.1520, 0.1960", \
                            "0.0640, 0.0680, 0.0800, 0.1000, 0.1280, 0.1640, 0.2080", \
                            "0.0760, 0.0800, 0.0920, 0.1120, 0.1400, 0.1760, 0.2200", \
                            "0.0880, 0.0920, 0.1040, 0.1240, 0.1520, 0.1880, 0.2320", \
                            "0.1000, 0.1040, 0.1160, 0.1360, 0.1640, 0.2000, 0.2440", \
                            "0.1120, 0.1160, 0.1280, 0.1480, 0.1760, 0.2120, 0.2560");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "B & !C";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0500, 0.0540, 0.0660, 0.0860, 0.1140, 0.1500, 0.1940", \
                            "0.0620, 0.0660, 0.0780, 0.0980, 0.1260, 0.1620, 0.2060", \
                            "0.0740, 0.0780, 0.0900, 0.1100, 0.1380, 0.1740, 0.2180", \
                            "0.0860, 0.0900, 0.1020, 0.1220, 0.1500, 0.1860, 0.2300", \
                            "0.0980, 0.1020, 0.1140, 0.1340, 0.1620, 0.1980, 0.2420", \
                            "0.1100, 0.1140, 0.1260, 0.1460, 0.1740, 0.2100, 0.2540", \
                            "0.1220, 0.1260, 0.1380, 0.1580, 0.1860, 0.2220, 0.2660");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B & C";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0450, 0.0490, 0.0610, 0.0810, 0.1090, 0.1450, 0.1890", \
                            "0.0570, 0.0610, 0.0730, 0.0930, 0.1210, 0.1570, 0.2010", \
                            "0.0690, 0.0730, 0.0850, 0.1050, 0.1330, 0.1690, 0.2130", \
                            "0.0810, 0.0850, 0.0970, 0.1170, 0.1450, 0.1810, 0.2250", \
                            "0.0930, 0.0970, 0.1090, 0.1290, 0.1570, 0.1930, 0.2370", \
                            "0.1050, 0.1090, 0.1210, 0.1410, 0.1690, 0.2050, 0.2490", \
                            "0.1170, 0.1210, 0.1330, 0.1530, 0.1810, 0.2170, 0.2610");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A & C";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0600, 0.0640, 0.0760, 0.0960, 0.1240, 0.1600, 0.2040", \
                            "0.0720, 0.0760, 0.0880, 0.1080, 0.1360, 0.1720, 0.2160", \
                            "0.0840, 0.0880, 0.1000, 0.1200, 0.1480, 0.1840, 0.2280", \
                            "0.0960, 0.1000, 0.1120, 0.1320, 0.1600, 0.1960, 0.2400", \
                            "0.1080, 0.1120, 0.1240, 0.1440, 0.1720, 0.2080, 0.2520", \
                            "0.1200, 0.1240, 0.1360, 0.1560, 0.1840, 0.2200, 0.2640", \
                            "0.1320, 0.1360, 0.1480, 0.1680, 0.1960, 0.2320, 0.2760");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A & !C";
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0550, 0.0590, 0.0710, 0.0910, 0.1190, 0.1550, 0.1990", \
                            "0.0670, 0.0710, 0.0830, 0.1030, 0.1310, 0.1670, 0.2110", \
                            "0.0790, 0.0830, 0.0950, 0.1150, 0.1430, 0.1790, 0.2230", \
                            "0.0910, 0.0950, 0.1070, 0.1270, 0.1550, 0.1910, 0.2350", \
                            "0.1030, 0.1070, 0.1190, 0.1390, 0.1670, 0.2030, 0.2470", \
                            "0.1150, 0.1190, 0.1310, 0.1510, 0.1790, 0.2150, 0.2590", \
                            "0.1270, 0.1310, 0.1430, 0.1630, 0.1910, 0.2270, 0.2710");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A & B";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0620, 0.0660, 0.0780, 0.0980, 0.1260, 0.1620, 0.2060", \
                            "0.0740, 0.0780, 0.0900, 0.1100, 0.1380, 0.1740, 0.2180", \
                            "0.0860, 0.0900, 0.1020, 0.1220, 0.1500, 0.1860, 0.2300", \
                            "0.0980, 0.1020, 0.1140, 0.1340, 0.1620, 0.1980, 0.2420", \
                            "0.1100, 0.1140, 0.1260, 0.1460, 0.1740, 0.2100, 0.2540", \
                            "0.1220, 0.1260, 0.1380, 0.1580, 0.1860, 0.2220, 0.2660", \
                            "0.1340, 0.1380, 0.1500, 0.1700, 0.1980, 0.2340, 0.2780");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A & !B";
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0570, 0.0610, 0.0730, 0.0930, 0.1210, 0.1570, 0.2010", \
                            "0.0690, 0.0730, 0.0850, 0.1050, 0.1330, 0.1690, 0.2130", \
                            "0.0810, 0.0850, 0.0970, 0.1170, 0.1450, 0.1810, 0.2250", \
                            "0.0930, 0.0970, 0.1090, 0.1290, 0.1570, 0.1930, 0.2370", \
                            "0.1050, 0.1090, 0.1210, 0.1410, 0.1690, 0.2050, 0.2490", \
                            "0.1170, 0.1210, 0.1330, 0.1530, 0.1810, 0.2170, 0.2610", \
                            "0.1290, 0.1330, 0.1450, 0.1650, 0.1930, 0.2290, 0.2730");
                }
            }
        }
    }

    cell ("emtal_th23w2s_1") {
        area : 6.5688;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("Z") {
            direction : "output";
            function : "!S & (A | (B & C))";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0350, 0.0390, 0.0510, 0.0710, 0.0990, 0.1350, 0.1790", \
                            "0.0470, 0.0510, 0.0630, 0.0830, 0.1110, 0.1470, 0.1910", \
                            "0.0590, 0.0630, 0.0750, 0.0950, 0.1230, 0.1590, 0.2030", \
                            "0.0710, 0.0750, 0.0870, 0.1070, 0.1350, 0.1710, 0.2150", \
                            "0.0830, 0.0870, 0.0990, 0.1190, 0.1470, 0.1830, 0.2270", \
                            "0.0950, 0.0990, 0.1110, 0.1310, 0.1590, 0.1950, 0.2390", \
                            "0.1070, 0.1110, 0.1230, 0.1430, 0.1710, 0.2070, 0.2510");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0250, 0.0290, 0.0410, 0.0610, 0.0890, 0.1250, 0.1690", \
                            "0.0370, 0.0410, 0.0530, 0.0730, 0.1010, 0.1370, 0.1810", \
                            "0.0490, 0.0530, 0.0650, 0.0850, 0.1130, 0.1490, 0.1930", \
                            "0.0610, 0.0650, 0.0770, 0.0970, 0.1250, 0.1610, 0.2050", \
                            "0.0730, 0.0770, 0.0890, 0.1090, 0.1370, 0.1730, 0.2170", \
                            "0.0850, 0.0890, 0.1010, 0.1210, 0.1490, 0.1850, 0.2290", \
                            "0.0970, 0.1010, 0.1130, 0.1330, 0.1610, 0.1970, 0.2410");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0380, 0.0420, 0.0540, 0.0740, 0.1020, 0.1380, 0.1820", \
                            "0.0500, 0.0540, 0.0660, 0.0860, 0.1140, 0.1500, 0.1940", \
                            "0.0620, 0.0660, 0.0780, 0.0980, 0.1260, 0.1620, 0.2060", \
                            "0.0740, 0.0780, 0.0900, 0.1100, 0.1380, 0.1740, 0.2180", \
                            "0.0860, 0.0900, 0.1020, 0.1220, 0.1500, 0.1860, 0.2300", \
                            "0.0980, 0.1020, 0.1140, 0.1340, 0.1620, 0.1980, 0.2420", \
                            "0.1100, 0.1140, 0.1260, 0.1460, 0.1740, 0.2100, 0.2540");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0270, 0.0310, 0.0430, 0.0630, 0.0910, 0.1270, 0.1710", \
                            "0.0390, 0.0430, 0.0550, 0.0750, 0.1030, 0.1390, 0.1830", \
                            "0.0510, 0.0550, 0.0670, 0.0870, 0.1150, 0.1510, 0.1950", \
                            "0.0630, 0.0670, 0.0790, 0.0990, 0.1270, 0.1630, 0.2070", \
                            "0.0750, 0.0790, 0.0910, 0.1110, 0.1390, 0.1750, 0.2190", \
                            "0.0870, 0.0910, 0.1030, 0.1230, 0.1510, 0.1870, 0.2310", \
                            "0.0990, 0.1030, 0.1150, 0.1350, 0.1630, 0.1990, 0.2430");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0390, 0.0430, 0.0550, 0.0750, 0.1030, 0.1390, 0.1830", \
                            "0.0510, 0.0550, 0.0670, 0.0870, 0.1150, 0.1510, 0.1950", \
                            "0.0630, 0.0670, 0.0790, 0.0990, 0.1270, 0.1630, 0.2070", \
                            "0.0750, 0.0790, 0.0910, 0.1110, 0.1390, 0.1750, 0.2190", \
                            "0.0870, 0.0910, 0.1030, 0.1230, 0.1510, 0.1870, 0.2310", \
                            "0.0990, 0.1030, 0.1150, 0.1350, 0.1630, 0.1990, 0.2430", \
                            "0.1110, 0.1150, 0.1270, 0.1470, 0.1750, 0.2110, 0.2550");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0280, 0.0320, 0.0440, 0.0640, 0.0920, 0.1280, 0.1720", \
                            "0.0400, 0.0440, 0.0560, 0.0760, 0.1040, 0.1400, 0.1840", \
                            "0.0520, 0.0560, 0.0680, 0.0880, 0.1160, 0.1520, 0.1960", \
                            "0.0640, 0.0680, 0.0800, 0.1000, 0.1280, 0.1640, 0.2080", \
                            "0.0760, 0.0800, 0.0920, 0.1120, 0.1400, 0.1760, 0.2200", \
                            "0.0880, 0.0920, 0.1040, 0.1240, 0.1520, 0.1880, 0.2320", \
                            "0.1000, 0.1040, 0.1160, 0.1360, 0.1640, 0.2000, 0.2440");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0410, 0.0450, 0.0570, 0.0770, 0.1050, 0.1410, 0.1850", \
                            "0.0530, 0.0570, 0.0690, 0.0890, 0.1170, 0.1530, 0.1970", \
                            "0.0650, 0.0690, 0.0810, 0.1010, 0.1290, 0.1650, 0.2090", \
                            "0.0770, 0.0810, 0.0930, 0.1130, 0.1410, 0.1770, 0.2210", \
                            "0.0890, 0.0930, 0.1050, 0.1250, 0.1530, 0.1890, 0.2330", \
                            "0.1010, 0.1050, 0.1170, 0.1370, 0.1650, 0.2010, 0.2450", \
                            "0.1130, 0.1170, 0.1290, 0.1490, 0.1770, 0.2130, 0.2570");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.0190, 0.0230, 0.0350, 0.0550, 0.0830, 0.1190, 0.1630", \
                            "0.0310, 0.0350, 0.0470, 0.0670, 0.0950, 0.1310, 0.1750", \
                            "0.0430, 0.0470, 0.0590, 0.0790, 0.1070, 0.1430, 0.1870", \
                            "0.0550, 0.0590, 0.0710, 0.0910, 0.1190, 0.1550, 0.1990", \
                            "0.0670, 0.0710, 0.0830, 0.1030, 0.1310, 0.1670, 0.2110", \
                            "0.0790, 0.0830, 0.0950, 0.1150, 0.1430, 0.1790, 0.2230", \
                            "0.0910, 0.0950, 0.1070, 0.1270, 0.1550, 0.1910, 0.2350");
                }
            }
        }
    }

    cell ("emtal_tap") {
        area : 1.0948;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }

    cell ("emtal_fill_1") {
        area : 1.0948;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
}
