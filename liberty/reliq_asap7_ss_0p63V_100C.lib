/* reliq_asap7_ss_0p63V_100C: measured by RELIQ with ngspice from the netlists of BUFx4_ASAP7_75t_SL, INVx1_ASAP7_75t_SL, NAND2xp5_ASAP7_75t_SL.
   Written by lib/reliq/libwriter.tcl. Units, thresholds, derate and operating conditions
   are read from asap7sc7p5t_INVBUF_SLVT_SS_nldm_220122.lib.gz and asap7sc7p5t_SIMPLE_SLVT_SS_nldm_211120.lib.gz; every table is RELIQ's own.
   Input edges are straight ramps whose full swing lasts the slew over the slew threshold
   span, as the normalized_driver_waveform ramp below states. */
library ("reliq_asap7_ss_0p63V_100C") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "ff");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 90;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 0.63;
    default_operating_conditions : "PVT_0P63V_100C";
    operating_conditions ("PVT_0P63V_100C") {
        process : 1;
        temperature : 100;
        voltage : 0.63;
    }
    voltage_map ("VDD", 0.63);
    voltage_map ("VSS", 0);
    lu_table_template ("driver_waveform") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform") {
        driver_waveform_name : "ramp";
        index_1 ("5, 10, 20, 40, 80, 160, 320");
        index_2 ("0, 0.5, 1");
        values ("0, 3.125, 6.25", "0, 6.25, 12.5", "0, 12.5, 25", "0, 25, 50", "0, 50, 100", "0, 100, 200", "0, 200, 400");
    }
    lu_table_template ("delay_BUFx4_ASAP7_75t_SL") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("energy_BUFx4_ASAP7_75t_SL") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("delay_INVx1_ASAP7_75t_SL") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("energy_INVx1_ASAP7_75t_SL") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("delay_NAND2xp5_ASAP7_75t_SL") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("energy_NAND2xp5_ASAP7_75t_SL") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("BUFx4_ASAP7_75t_SL") {
        area : 0.10206;
        cell_leakage_power : 108347;
        leakage_power () {
            when : "!A";
            value : 140357.6;
        }
        leakage_power () {
            when : "A";
            value : 76336.34;
        }
        pg_pin ("VDD") {
            pg_type : "primary_power";
            voltage_name : "VDD";
            physical_connection : "device_layer";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
            voltage_name : "VSS";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.5353813;
            rise_capacitance : 0.5353619;
            fall_capacitance : 0.5354006;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            max_capacitance : 184.32;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_BUFx4_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
                    values ("23.19721, 27.14209, 34.19958, 47.38648, 73.19854, 124.6389, 227.4447", \
                        "24.22239, 28.16518, 35.2202, 48.40344, 74.21681, 125.657, 228.4641", \
                        "26.39347, 30.32399, 37.36539, 50.5401, 76.34868, 127.7928, 230.6029", \
                        "30.7857, 34.65431, 41.62835, 54.73995, 80.5062, 131.929, 234.7327", \
                        "37.4934, 41.41517, 48.39891, 61.4179, 87.02154, 138.3394, 241.0942", \
                        "46.00806, 50.10147, 57.25078, 70.31278, 95.80054, 146.8661, 249.4455", \
                        "56.00474, 60.43861, 68.0094, 81.43424, 107.0266, 158.1024, 260.3927");
                }
                rise_transition ("delay_BUFx4_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
                    values ("16.15669, 22.91717, 36.8446, 65.6724, 124.7065, 244.1909, 484.0857", \
                        "16.16206, 22.92231, 36.84846, 65.67131, 124.7086, 244.1838, 484.0935", \
                        "16.18754, 22.95997, 36.87796, 65.68697, 124.7128, 244.192, 484.0926", \
                        "16.7014, 23.3677, 37.13758, 65.81748, 124.76, 244.1953, 484.0875", \
                        "19.25141, 25.59695, 38.81403, 66.82773, 125.2084, 244.293, 484.0992", \
                        "23.94782, 29.88868, 42.49503, 69.57368, 126.7012, 244.9526, 484.2805", \
                        "32.09581, 37.58406, 49.56674, 75.42918, 131.0411, 247.4425, 485.4507");
                }
                cell_fall ("delay_BUFx4_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
                    values ("25.89365, 29.67385, 36.04386, 47.17664, 67.9237, 108.6229, 189.7781", \
                        "26.87848, 30.65682, 37.02763, 48.15868, 68.90205, 109.6021, 190.7565", \
                        "29.05772, 32.82859, 39.1949, 50.3277, 71.07534, 111.7702, 192.9275", \
                        "33.74193, 37.47562, 43.8105, 54.92205, 75.65375, 116.3324, 197.4786", \
                        "42.04565, 45.86901, 52.29442, 63.41123, 84.06441, 124.6597, 205.735", \
                        "54.08797, 58.1481, 64.91629, 76.42475, 97.27523, 137.7166, 218.6455", \
                        "71.90364, 76.32381, 83.66368, 95.88866, 117.3034, 157.9688, 238.7299");
                }
                fall_transition ("delay_BUFx4_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
                    values ("16.51462, 21.40569, 31.42609, 51.9807, 94.33122, 180.968, 356.2713", \
                        "16.51874, 21.41197, 31.43146, 51.98243, 94.332, 180.966, 356.2714", \
                        "16.54855, 21.4468, 31.45913, 51.99329, 94.33716, 180.9646, 356.2715", \
                        "16.96317, 21.79919, 31.71304, 52.14507, 94.40119, 180.9894, 356.2741", \
                        "19.94388, 24.39523, 33.7684, 53.5144, 95.10736, 181.2081, 356.3037", \
                        "25.0685, 29.33339, 38.23827, 57.16857, 97.53155, 182.4293, 356.667", \
                        "33.5289, 37.5684, 45.98981, 64.00351, 102.8576, 185.8214, 358.228");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_BUFx4_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
                    values ("0.7309624, 0.6839283, 0.6563501, 0.6385699, 0.6168466, 0.576916, 0.4972642", \
                        "0.7298034, 0.6822164, 0.6542817, 0.6365533, 0.6150581, 0.5753305, 0.4958114", \
                        "0.7374903, 0.6876876, 0.6571148, 0.6381508, 0.6167923, 0.5775005, 0.4982616", \
                        "0.8029982, 0.7408641, 0.6963033, 0.6662209, 0.6388069, 0.5970999, 0.5168966", \
                        "1.007509, 0.9088279, 0.826652, 0.7677836, 0.7202155, 0.6671693, 0.581273", \
                        "1.443976, 1.289829, 1.146875, 1.027701, 0.9373831, 0.8561224, 0.754408", \
                        "2.319586, 2.087859, 1.848654, 1.631826, 1.449755, 1.30471, 1.161762");
                }
                fall_power ("energy_BUFx4_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
                    values ("1.225123, 1.138278, 1.072844, 1.037062, 1.024127, 1.030603, 1.063111", \
                        "1.223041, 1.135838, 1.070315, 1.034654, 1.021848, 1.028512, 1.0611", \
                        "1.22776, 1.139107, 1.072649, 1.036988, 1.024667, 1.031693, 1.06464", \
                        "1.279183, 1.182302, 1.106953, 1.06529, 1.050066, 1.056298, 1.088674", \
                        "1.489985, 1.361177, 1.2501, 1.178727, 1.144126, 1.139362, 1.165782", \
                        "1.94102, 1.761089, 1.581382, 1.44928, 1.371451, 1.340345, 1.352351", \
                        "2.795372, 2.557662, 2.281281, 2.043343, 1.881786, 1.792617, 1.768421");
                }
            }
        }
    }
    cell ("INVx1_ASAP7_75t_SL") {
        area : 0.04374;
        cell_leakage_power : 23166.26;
        leakage_power () {
            when : "!A";
            value : 13576.73;
        }
        leakage_power () {
            when : "A";
            value : 32755.79;
        }
        pg_pin ("VDD") {
            pg_type : "primary_power";
            voltage_name : "VDD";
            physical_connection : "device_layer";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
            voltage_name : "VSS";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.612833;
            rise_capacitance : 0.6127738;
            fall_capacitance : 0.6128923;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 46.08;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_INVx1_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
                    values ("6.597857, 9.866022, 16.29652, 29.05185, 54.48327, 105.299, 206.902", \
                        "7.682945, 10.89757, 17.30821, 30.06381, 55.50217, 106.3209, 207.9292", \
                        "9.680519, 13.20776, 19.50401, 32.19108, 57.59537, 108.3994, 209.9981", \
                        "12.45568, 16.93723, 24.21503, 36.71914, 61.95439, 112.6549, 214.1925", \
                        "16.57621, 22.25739, 31.45181, 46.16307, 71.14686, 121.4773, 222.7713", \
                        "22.65926, 30.04942, 41.81392, 60.47425, 90.06677, 140.0007, 240.5253", \
                        "31.77627, 41.52302, 56.90846, 80.89964, 118.5195, 177.8789, 277.7053");
                }
                rise_transition ("delay_INVx1_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
                    values ("10.12658, 17.3944, 31.99801, 61.20767, 119.6277, 236.4685, 470.1489", \
                        "11.06407, 17.86813, 32.04952, 61.20727, 119.6281, 236.467, 470.1484", \
                        "13.65155, 19.90124, 33.33336, 61.51647, 119.6281, 236.4654, 470.1434", \
                        "19.30957, 25.24481, 37.59132, 64.26096, 120.4278, 236.4686, 470.1488", \
                        "28.46417, 35.90482, 48.36774, 72.98696, 126.1416, 238.2495, 470.1458", \
                        "44.92373, 53.93157, 69.11401, 94.5854, 143.791, 249.8881, 473.8849", \
                        "75.31295, 86.26301, 104.7529, 135.6806, 186.8844, 285.3375, 497.3758");
                }
                cell_fall ("delay_INVx1_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
                    values ("5.611336, 8.189721, 13.26849, 23.36095, 43.50927, 83.77821, 164.3042", \
                        "6.681523, 9.238908, 14.31304, 24.40568, 44.54664, 84.81687, 165.3415", \
                        "8.201027, 11.37282, 16.50138, 26.56019, 46.67781, 86.91703, 167.4358", \
                        "9.967322, 14.14037, 20.67886, 31.02694, 51.05376, 91.22284, 171.6599", \
                        "11.83437, 17.34003, 25.98758, 39.28714, 60.07828, 100.041, 180.3106", \
                        "13.30658, 20.56841, 32.02921, 49.66504, 76.50894, 118.1727, 198.0113", \
                        "13.28792, 22.82358, 37.92383, 61.35164, 97.01208, 150.9352, 234.3791");
                }
                fall_transition ("delay_INVx1_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
                    values ("7.488813, 12.73645, 23.44224, 44.85544, 87.68225, 173.3367, 344.6375", \
                        "8.505668, 13.35823, 23.60318, 44.85488, 87.6824, 173.3363, 344.6447", \
                        "11.37241, 15.65156, 25.15323, 45.41917, 87.68142, 173.3363, 344.6455", \
                        "16.75725, 21.50174, 30.01018, 48.78291, 89.05231, 173.3368, 344.6399", \
                        "26.22609, 31.8819, 41.52915, 58.77244, 96.05413, 176.3348, 344.6698", \
                        "43.26102, 50.52575, 62.23435, 81.628, 116.2302, 190.6248, 350.8823", \
                        "74.30782, 83.83869, 99.09014, 122.7575, 161.8773, 231.3234, 379.7979");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_INVx1_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
                    values ("0.1948835, 0.1989697, 0.2016306, 0.2016026, 0.1976268, 0.1873042, 0.1653364", \
                        "0.1964503, 0.1982914, 0.2002397, 0.2004043, 0.1968208, 0.1868005, 0.1650203", \
                        "0.2149784, 0.210322, 0.2067135, 0.2034845, 0.1982149, 0.187368, 0.1652067", \
                        "0.271059, 0.2561318, 0.2398257, 0.2244683, 0.2103177, 0.1939324, 0.1684893", \
                        "0.4028933, 0.3756742, 0.339949, 0.2997196, 0.2604107, 0.2240967, 0.1853794", \
                        "0.68696, 0.6459263, 0.5861403, 0.5083141, 0.4199735, 0.3325436, 0.2517426", \
                        "1.275411, 1.220122, 1.13309, 1.007613, 0.8452996, 0.6607752, 0.4768397");
                }
                fall_power ("energy_INVx1_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
                    values ("-0.03710647, -0.03301037, -0.0293692, -0.0259975, -0.02187529, -0.01515643, -0.002542558", \
                        "-0.03601693, -0.0331157, -0.02981796, -0.02635612, -0.02208851, -0.01526828, -0.002596305", \
                        "-0.02101075, -0.0232234, -0.0238429, -0.02296683, -0.02020376, -0.01422836, -0.002043746", \
                        "0.02877326, 0.01588327, 0.004102753, -0.004558476, -0.00901122, -0.007818936, 0.001501397", \
                        "0.1537674, 0.1250543, 0.09164299, 0.05976579, 0.03440958, 0.01903419, 0.01694841", \
                        "0.4317064, 0.3842357, 0.3194374, 0.244246, 0.1715805, 0.1125367, 0.07513831", \
                        "1.016096, 0.9487258, 0.8468536, 0.7091686, 0.5500049, 0.3954156, 0.2689412");
                }
            }
        }
    }
    cell ("NAND2xp5_ASAP7_75t_SL") {
        area : 0.05832;
        cell_leakage_power : 19032.09;
        leakage_power () {
            when : "!A&!B";
            value : 5557.636;
        }
        leakage_power () {
            when : "!A&B";
            value : 13347.89;
        }
        leakage_power () {
            when : "A&!B";
            value : 13555.89;
        }
        leakage_power () {
            when : "A&B";
            value : 43666.93;
        }
        pg_pin ("VDD") {
            pg_type : "primary_power";
            voltage_name : "VDD";
            physical_connection : "device_layer";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
            voltage_name : "VSS";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.486929;
            rise_capacitance : 0.4869446;
            fall_capacitance : 0.4869134;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.5129446;
            rise_capacitance : 0.5128459;
            fall_capacitance : 0.5130432;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("Y") {
            direction : "output";
            function : "!A|!B";
            max_capacitance : 23.04;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("7.564159, 10.01158, 14.83281, 24.3964, 43.45267, 81.5166, 157.6161", \
                        "8.647217, 11.06227, 15.864, 25.41736, 44.47202, 82.53638, 158.6378", \
                        "10.92863, 13.43491, 18.13066, 27.5998, 46.59968, 84.63175, 160.7128", \
                        "14.37962, 17.50637, 22.93475, 32.30462, 51.08667, 88.96881, 164.9552", \
                        "19.93519, 23.78332, 30.45652, 41.74668, 60.66642, 98.06638, 173.7087", \
                        "29.06671, 33.94092, 42.27141, 56.19734, 79.29237, 117.391, 192.0249", \
                        "44.51242, 50.81558, 61.46748, 78.99226, 107.5792, 154.3401, 230.8248");
                }
                rise_transition ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("11.66306, 17.13041, 28.08555, 49.99291, 93.78149, 181.3278, 356.3699", \
                        "12.4888, 17.62618, 28.22468, 49.99202, 93.78268, 181.3266, 356.37", \
                        "14.97599, 19.68537, 29.67694, 50.5874, 93.78297, 181.328, 356.3768", \
                        "20.94125, 25.192, 34.25825, 53.85402, 95.31059, 181.3646, 356.3799", \
                        "31.14065, 36.41011, 45.71359, 63.46065, 102.2259, 184.7484, 356.5419", \
                        "49.77598, 56.09668, 67.17773, 86.48422, 121.9044, 198.9651, 363.5906", \
                        "84.7951, 92.39618, 105.7968, 128.6069, 167.7641, 238.6712, 392.4161");
                }
                cell_fall ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("6.371258, 8.542873, 12.81646, 21.29626, 38.20482, 71.99209, 139.5485", \
                        "6.902319, 9.063304, 13.33785, 21.82494, 38.74237, 72.53396, 140.0926", \
                        "7.501339, 10.00287, 14.43687, 22.88056, 39.77251, 73.55578, 141.1031", \
                        "8.04045, 11.05495, 16.2179, 25.2126, 41.97246, 75.65755, 143.151", \
                        "7.904638, 11.73359, 18.13529, 28.70497, 46.73524, 80.17512, 147.4189", \
                        "5.782405, 10.72652, 18.97144, 32.27009, 53.72967, 89.83009, 156.5926", \
                        "-1.14273, 5.264131, 15.99529, 33.29471, 60.52981, 103.7822, 176.0553");
                }
                fall_transition ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("8.928161, 13.63197, 23.09916, 42.05564, 79.97421, 155.8149, 307.4936", \
                        "9.620149, 14.11108, 23.31557, 42.06089, 79.97434, 155.813, 307.4892", \
                        "11.84521, 15.84075, 24.55316, 42.76291, 80.09595, 155.8147, 307.496", \
                        "16.72717, 20.73357, 28.57371, 45.57033, 81.65602, 156.1561, 307.495", \
                        "26.37494, 30.50054, 38.40981, 54.15163, 87.69002, 159.4553, 308.2421", \
                        "44.22464, 48.99292, 57.78277, 73.81046, 105.3032, 171.9928, 315.0872", \
                        "78.08311, 83.26806, 93.55868, 111.9818, 144.6507, 207.4228, 340.6007");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
                sdf_cond : "B == 1'b1";
                cell_rise ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("7.564159, 10.01158, 14.83281, 24.3964, 43.45267, 81.5166, 157.6161", \
                        "8.647217, 11.06227, 15.864, 25.41736, 44.47202, 82.53638, 158.6378", \
                        "10.92863, 13.43491, 18.13066, 27.5998, 46.59968, 84.63175, 160.7128", \
                        "14.37962, 17.50637, 22.93475, 32.30462, 51.08667, 88.96881, 164.9552", \
                        "19.93519, 23.78332, 30.45652, 41.74668, 60.66642, 98.06638, 173.7087", \
                        "29.06671, 33.94092, 42.27141, 56.19734, 79.29237, 117.391, 192.0249", \
                        "44.51242, 50.81558, 61.46748, 78.99226, 107.5792, 154.3401, 230.8248");
                }
                rise_transition ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("11.66306, 17.13041, 28.08555, 49.99291, 93.78149, 181.3278, 356.3699", \
                        "12.4888, 17.62618, 28.22468, 49.99202, 93.78268, 181.3266, 356.37", \
                        "14.97599, 19.68537, 29.67694, 50.5874, 93.78297, 181.328, 356.3768", \
                        "20.94125, 25.192, 34.25825, 53.85402, 95.31059, 181.3646, 356.3799", \
                        "31.14065, 36.41011, 45.71359, 63.46065, 102.2259, 184.7484, 356.5419", \
                        "49.77598, 56.09668, 67.17773, 86.48422, 121.9044, 198.9651, 363.5906", \
                        "84.7951, 92.39618, 105.7968, 128.6069, 167.7641, 238.6712, 392.4161");
                }
                cell_fall ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("6.371258, 8.542873, 12.81646, 21.29626, 38.20482, 71.99209, 139.5485", \
                        "6.902319, 9.063304, 13.33785, 21.82494, 38.74237, 72.53396, 140.0926", \
                        "7.501339, 10.00287, 14.43687, 22.88056, 39.77251, 73.55578, 141.1031", \
                        "8.04045, 11.05495, 16.2179, 25.2126, 41.97246, 75.65755, 143.151", \
                        "7.904638, 11.73359, 18.13529, 28.70497, 46.73524, 80.17512, 147.4189", \
                        "5.782405, 10.72652, 18.97144, 32.27009, 53.72967, 89.83009, 156.5926", \
                        "-1.14273, 5.264131, 15.99529, 33.29471, 60.52981, 103.7822, 176.0553");
                }
                fall_transition ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("8.928161, 13.63197, 23.09916, 42.05564, 79.97421, 155.8149, 307.4936", \
                        "9.620149, 14.11108, 23.31557, 42.06089, 79.97434, 155.813, 307.4892", \
                        "11.84521, 15.84075, 24.55316, 42.76291, 80.09595, 155.8147, 307.496", \
                        "16.72717, 20.73357, 28.57371, 45.57033, 81.65602, 156.1561, 307.495", \
                        "26.37494, 30.50054, 38.40981, 54.15163, 87.69002, 159.4553, 308.2421", \
                        "44.22464, 48.99292, 57.78277, 73.81046, 105.3032, 171.9928, 315.0872", \
                        "78.08311, 83.26806, 93.55868, 111.9818, 144.6507, 207.4228, 340.6007");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("0.2242682, 0.2255022, 0.2259234, 0.2242722, 0.2187104, 0.2062392, 0.1805994", \
                        "0.2255292, 0.2257557, 0.225599, 0.2237183, 0.2181631, 0.2057531, 0.1801497", \
                        "0.2390242, 0.2358423, 0.2321249, 0.2274735, 0.2201203, 0.2066486, 0.180466", \
                        "0.2810875, 0.2720595, 0.2603414, 0.246921, 0.2321627, 0.2135588, 0.1840349", \
                        "0.3820911, 0.3660132, 0.34208, 0.3115879, 0.277751, 0.2423153, 0.2008209", \
                        "0.6009568, 0.5775477, 0.5394957, 0.4843931, 0.415394, 0.3402125, 0.2631224", \
                        "1.054462, 1.024103, 0.9719183, 0.8887806, 0.7702933, 0.623942, 0.4656604");
                }
                fall_power ("energy_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("-0.02346479, -0.02092928, -0.01812089, -0.01475544, -0.00970899, -0.0006772586, 0.01680819", \
                        "-0.02389022, -0.02165797, -0.01882251, -0.01525566, -0.01001641, -0.0008386519, 0.01673004", \
                        "-0.01476078, -0.01500198, -0.01438386, -0.0124825, -0.008388759, 3.529141e-05, 0.01720649", \
                        "0.02098987, 0.01476304, 0.008446421, 0.003679984, 0.00218225, 0.0064026, 0.02073062", \
                        "0.1168018, 0.1011165, 0.08099414, 0.0600213, 0.04258974, 0.0330947, 0.03687607", \
                        "0.3333831, 0.3070363, 0.2680634, 0.2184208, 0.166523, 0.1224616, 0.09602335", \
                        "0.7893982, 0.7515479, 0.6921142, 0.6055451, 0.4962115, 0.3817034, 0.2837071");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("6.896519, 9.435891, 14.35193, 23.98723, 43.08832, 81.17672, 157.2892", \
                        "7.936255, 10.41463, 15.31014, 24.95756, 44.08239, 82.19063, 158.3151", \
                        "9.943483, 12.71971, 17.4826, 27.05287, 46.14942, 84.25156, 160.3757", \
                        "12.7762, 16.24007, 22.04512, 31.63231, 50.53493, 88.52082, 164.5772", \
                        "17.14992, 21.53862, 28.80777, 40.66507, 59.94097, 97.49522, 173.2562", \
                        "23.83415, 29.56791, 38.91869, 53.90903, 77.90875, 116.5543, 191.4092", \
                        "34.23444, 41.82417, 54.14316, 73.58524, 104.0958, 152.3985, 229.7815");
                }
                rise_transition ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("9.606995, 15.07412, 26.01198, 47.88906, 91.64529, 179.1578, 354.1846", \
                        "10.3652, 15.4592, 26.04666, 47.88856, 91.64408, 179.1582, 354.1821", \
                        "12.91631, 17.53121, 27.46924, 48.3778, 91.6452, 179.1585, 354.1849", \
                        "18.74245, 23.15004, 32.05584, 51.58638, 93.06463, 179.1723, 354.1847", \
                        "28.30832, 33.89106, 43.64938, 61.21258, 99.93536, 182.4773, 354.3176", \
                        "45.95063, 52.73325, 64.25797, 84.16641, 119.6372, 196.7082, 361.3047", \
                        "78.99431, 87.06298, 101.2834, 125.0001, 165.1193, 236.5039, 390.2201");
                }
                cell_fall ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("6.261226, 8.465542, 12.76946, 21.26944, 38.19222, 71.98645, 139.5474", \
                        "7.179396, 9.356624, 13.65386, 22.15901, 39.082, 72.88093, 140.4426", \
                        "8.457993, 11.17925, 15.591, 24.04912, 40.94467, 74.70902, 142.2637", \
                        "9.886635, 13.33147, 18.99241, 28.07077, 44.84691, 78.51826, 145.9653", \
                        "11.26486, 15.72638, 23.02257, 34.65225, 53.03083, 86.44555, 153.6672", \
                        "11.88677, 17.70426, 27.22257, 42.35441, 65.97755, 102.9411, 169.6423", \
                        "10.35496, 17.84149, 30.29966, 50.13266, 80.99668, 128.6313, 202.7591");
                }
                fall_transition ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("8.892012, 13.62338, 23.09837, 42.05572, 79.97452, 155.8148, 307.4931", \
                        "9.912915, 14.23392, 23.2862, 42.05529, 79.9744, 155.8145, 307.4957", \
                        "12.81849, 16.65067, 25.04168, 42.86769, 79.9964, 155.815, 307.4944", \
                        "18.27365, 22.77093, 30.19505, 46.71332, 82.04575, 156.0068, 307.4961", \
                        "27.80895, 32.71355, 41.55258, 57.29236, 90.12544, 160.4056, 308.0149", \
                        "45.5451, 51.57256, 61.75185, 79.43691, 111.4072, 176.9436, 317.1189", \
                        "78.55841, 86.08261, 98.98247, 120.046, 155.508, 219.652, 350.631");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("6.896519, 9.435891, 14.35193, 23.98723, 43.08832, 81.17672, 157.2892", \
                        "7.936255, 10.41463, 15.31014, 24.95756, 44.08239, 82.19063, 158.3151", \
                        "9.943483, 12.71971, 17.4826, 27.05287, 46.14942, 84.25156, 160.3757", \
                        "12.7762, 16.24007, 22.04512, 31.63231, 50.53493, 88.52082, 164.5772", \
                        "17.14992, 21.53862, 28.80777, 40.66507, 59.94097, 97.49522, 173.2562", \
                        "23.83415, 29.56791, 38.91869, 53.90903, 77.90875, 116.5543, 191.4092", \
                        "34.23444, 41.82417, 54.14316, 73.58524, 104.0958, 152.3985, 229.7815");
                }
                rise_transition ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("9.606995, 15.07412, 26.01198, 47.88906, 91.64529, 179.1578, 354.1846", \
                        "10.3652, 15.4592, 26.04666, 47.88856, 91.64408, 179.1582, 354.1821", \
                        "12.91631, 17.53121, 27.46924, 48.3778, 91.6452, 179.1585, 354.1849", \
                        "18.74245, 23.15004, 32.05584, 51.58638, 93.06463, 179.1723, 354.1847", \
                        "28.30832, 33.89106, 43.64938, 61.21258, 99.93536, 182.4773, 354.3176", \
                        "45.95063, 52.73325, 64.25797, 84.16641, 119.6372, 196.7082, 361.3047", \
                        "78.99431, 87.06298, 101.2834, 125.0001, 165.1193, 236.5039, 390.2201");
                }
                cell_fall ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("6.261226, 8.465542, 12.76946, 21.26944, 38.19222, 71.98645, 139.5474", \
                        "7.179396, 9.356624, 13.65386, 22.15901, 39.082, 72.88093, 140.4426", \
                        "8.457993, 11.17925, 15.591, 24.04912, 40.94467, 74.70902, 142.2637", \
                        "9.886635, 13.33147, 18.99241, 28.07077, 44.84691, 78.51826, 145.9653", \
                        "11.26486, 15.72638, 23.02257, 34.65225, 53.03083, 86.44555, 153.6672", \
                        "11.88677, 17.70426, 27.22257, 42.35441, 65.97755, 102.9411, 169.6423", \
                        "10.35496, 17.84149, 30.29966, 50.13266, 80.99668, 128.6313, 202.7591");
                }
                fall_transition ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("8.892012, 13.62338, 23.09837, 42.05572, 79.97452, 155.8148, 307.4931", \
                        "9.912915, 14.23392, 23.2862, 42.05529, 79.9744, 155.8145, 307.4957", \
                        "12.81849, 16.65067, 25.04168, 42.86769, 79.9964, 155.815, 307.4944", \
                        "18.27365, 22.77093, 30.19505, 46.71332, 82.04575, 156.0068, 307.4961", \
                        "27.80895, 32.71355, 41.55258, 57.29236, 90.12544, 160.4056, 308.0149", \
                        "45.5451, 51.57256, 61.75185, 79.43691, 111.4072, 176.9436, 317.1189", \
                        "78.55841, 86.08261, 98.98247, 120.046, 155.508, 219.652, 350.631");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("0.1823734, 0.1869441, 0.1905801, 0.1913378, 0.1873808, 0.175884, 0.1508233", \
                        "0.1812141, 0.1841689, 0.1874958, 0.1889327, 0.1858849, 0.1750853, 0.1504563", \
                        "0.1924352, 0.1910199, 0.190337, 0.189506, 0.1856995, 0.1747819, 0.1502058", \
                        "0.2313185, 0.2233882, 0.2140255, 0.2044616, 0.1941649, 0.1793486, 0.152461", \
                        "0.3252606, 0.3100546, 0.2885067, 0.2620649, 0.2337376, 0.203812, 0.1665682", \
                        "0.5279785, 0.5054072, 0.4700539, 0.4203278, 0.3592869, 0.2928696, 0.2233327", \
                        "0.9467775, 0.917259, 0.8677432, 0.7912836, 0.6848009, 0.5543138, 0.4113929");
                }
                fall_power ("energy_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("-0.02749453, -0.02381575, -0.01992627, -0.01578892, -0.01030092, -0.00106629, 0.01642125", \
                        "-0.02728743, -0.02449115, -0.02085059, -0.01652209, -0.01073918, -0.001304998, 0.01631623", \
                        "-0.01656142, -0.01711934, -0.01637665, -0.01403655, -0.00940869, -0.0005769211, 0.01672906", \
                        "0.01965926, 0.01272104, 0.005920328, 0.001173353, 0.0001146273, 0.004972823, 0.01985248", \
                        "0.1102281, 0.09443717, 0.07433513, 0.05369695, 0.03705215, 0.0286986, 0.03386208", \
                        "0.3103752, 0.2846863, 0.2469108, 0.1993488, 0.1501035, 0.1092172, 0.08605881", \
                        "0.7294875, 0.6935607, 0.6362648, 0.5535657, 0.4503875, 0.3434976, 0.2536904");
                }
            }
        }
    }
}
