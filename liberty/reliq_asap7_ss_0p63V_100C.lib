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
                    values ("23.19719, 27.14148, 34.19534, 47.36334, 73.18483, 124.6421, 227.4504", \
                        "24.22162, 28.16432, 35.21927, 48.39661, 74.20128, 125.6663, 228.4761", \
                        "26.39376, 30.32417, 37.36553, 50.54014, 76.34248, 127.7855, 230.6019", \
                        "30.80701, 34.67423, 41.63883, 54.74458, 80.50981, 131.9169, 234.7177", \
                        "37.50743, 41.44418, 48.46129, 61.46174, 87.05914, 138.3881, 241.0951", \
                        "45.99973, 50.11251, 57.29087, 70.40654, 95.86874, 146.941, 249.5113", \
                        "55.97198, 60.4313, 68.03581, 81.54642, 107.1549, 158.2148, 260.5112");
                }
                rise_transition ("delay_BUFx4_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
                    values ("16.15475, 22.91449, 36.84409, 65.67171, 124.704, 244.1764, 484.0902", \
                        "16.15968, 22.92079, 36.8491, 65.67126, 124.7016, 244.1772, 484.0891", \
                        "16.19295, 22.9616, 36.8753, 65.6859, 124.7078, 244.1782, 484.0899", \
                        "16.76058, 23.39697, 37.16222, 65.82706, 124.7519, 244.1913, 484.0838", \
                        "19.32052, 25.74001, 38.90911, 66.91005, 125.2227, 244.2944, 484.0833", \
                        "24.16711, 29.99155, 42.72991, 69.74259, 126.8281, 244.9614, 484.2702", \
                        "32.37269, 37.80521, 50.00898, 75.8419, 131.208, 247.4629, 485.4501");
                }
                cell_fall ("delay_BUFx4_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
                    values ("25.88724, 29.66429, 36.0374, 47.16573, 67.89957, 108.5866, 189.7783", \
                        "26.87425, 30.65018, 37.02028, 48.15387, 68.89215, 109.5448, 190.7377", \
                        "29.05515, 32.82222, 39.18605, 50.31672, 71.05659, 111.756, 192.908", \
                        "33.74819, 37.46933, 43.80501, 54.91244, 75.6453, 116.3323, 197.4637", \
                        "42.05695, 45.88979, 52.31127, 63.42397, 84.06521, 124.6589, 205.7661", \
                        "54.10298, 58.17255, 64.98517, 76.55206, 97.37004, 137.7908, 218.7131", \
                        "71.80846, 76.24537, 83.5849, 95.90347, 117.503, 158.0772, 238.7939");
                }
                fall_transition ("delay_BUFx4_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
                    values ("16.51145, 21.40215, 31.42414, 51.9785, 94.33094, 180.963, 356.26", \
                        "16.51765, 21.40883, 31.42801, 51.9802, 94.33228, 180.9624, 356.2583", \
                        "16.54824, 21.44038, 31.45114, 51.99037, 94.33401, 180.9633, 356.2525", \
                        "17.01208, 21.81904, 31.71041, 52.14021, 94.39711, 180.9853, 356.2634", \
                        "20.01022, 24.4866, 33.88983, 53.55738, 95.10234, 181.2106, 356.2938", \
                        "25.3336, 29.49199, 38.51674, 57.51532, 97.70273, 182.5083, 356.6661", \
                        "33.69758, 37.90003, 46.56391, 64.81691, 103.6487, 186.2646, 358.2245");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_BUFx4_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
                    values ("0.7308596, 0.6838593, 0.6562837, 0.6380404, 0.6182462, 0.5832487, 0.506758", \
                        "0.7296584, 0.6821299, 0.6541919, 0.6361258, 0.6164968, 0.5815344, 0.5053901", \
                        "0.7373713, 0.6875191, 0.6569679, 0.6377499, 0.6182678, 0.5841141, 0.5078333", \
                        "0.8051419, 0.7425716, 0.6970866, 0.6663226, 0.6394026, 0.602504, 0.5258304", \
                        "1.010353, 0.9134583, 0.8337896, 0.7728954, 0.7241424, 0.6731177, 0.5890292", \
                        "1.442915, 1.287451, 1.151664, 1.041335, 0.9490472, 0.8672162, 0.7666129", \
                        "2.31925, 2.08616, 1.841054, 1.629889, 1.472446, 1.324284, 1.181034");
                }
                fall_power ("energy_BUFx4_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
                    values ("1.224657, 1.137666, 1.072382, 1.036645, 1.023766, 1.030742, 1.062543", \
                        "1.222664, 1.135354, 1.069883, 1.034443, 1.021617, 1.028202, 1.059997", \
                        "1.227449, 1.138582, 1.072112, 1.036478, 1.023961, 1.031718, 1.062832", \
                        "1.278974, 1.18173, 1.106475, 1.064778, 1.049644, 1.056557, 1.088535", \
                        "1.490725, 1.36232, 1.250509, 1.178737, 1.144181, 1.139434, 1.167818", \
                        "1.946438, 1.767742, 1.588164, 1.454088, 1.375029, 1.342973, 1.354223", \
                        "2.806218, 2.570699, 2.297972, 2.06264, 1.895627, 1.801122, 1.773801");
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
                    values ("6.597292, 9.865642, 16.29309, 29.04267, 54.47435, 105.2899, 206.8924", \
                        "7.682212, 10.89689, 17.30721, 30.05597, 55.49086, 106.3108, 207.9165", \
                        "9.681327, 13.20629, 19.50176, 32.18781, 57.58162, 108.3877, 209.9839", \
                        "12.45494, 16.93651, 24.20808, 36.71393, 61.9447, 112.6359, 214.1727", \
                        "16.57204, 22.24946, 31.44678, 46.15312, 71.13589, 121.4571, 222.7412", \
                        "22.66271, 30.05305, 41.79372, 60.46715, 90.04524, 139.9755, 240.4835", \
                        "31.77647, 41.51417, 56.8977, 80.87449, 118.495, 177.8342, 277.6621");
                }
                rise_transition ("delay_INVx1_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
                    values ("10.12663, 17.3942, 31.99773, 61.20697, 119.6262, 236.4649, 470.1415", \
                        "11.06375, 17.86711, 32.04866, 61.20712, 119.6242, 236.4589, 470.1431", \
                        "13.66157, 19.90068, 33.3326, 61.51401, 119.6264, 236.4643, 470.1295", \
                        "19.3618, 25.2803, 37.59901, 64.26687, 120.4245, 236.4612, 470.1306", \
                        "28.62108, 36.05907, 48.46162, 73.00562, 126.1474, 238.2507, 470.1316", \
                        "45.07176, 54.25206, 69.44008, 94.73002, 143.8358, 249.9244, 473.8812", \
                        "75.66201, 86.75868, 105.4903, 136.2977, 187.2538, 285.4723, 497.4515");
                }
                cell_fall ("delay_INVx1_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
                    values ("5.611179, 8.189789, 13.26805, 23.35382, 43.4847, 83.75425, 164.276", \
                        "6.681238, 9.238834, 14.31258, 24.40491, 44.53417, 84.76522, 165.297", \
                        "8.201062, 11.37273, 16.50135, 26.55945, 46.67722, 86.89453, 167.3303", \
                        "9.964557, 14.14167, 20.67792, 31.02606, 51.05199, 91.22113, 171.6122", \
                        "11.79351, 17.32478, 25.98479, 39.2873, 60.07786, 100.0383, 180.3066", \
                        "13.17838, 20.47259, 31.98167, 49.67088, 76.50344, 118.1748, 198.007", \
                        "13.07408, 22.50288, 37.76834, 61.29835, 96.99141, 150.9362, 234.3779");
                }
                fall_transition ("delay_INVx1_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
                    values ("7.488011, 12.7358, 23.44084, 44.85364, 87.67969, 173.3303, 344.6378", \
                        "8.50578, 13.3579, 23.60238, 44.85402, 87.68002, 173.3285, 344.6347", \
                        "11.39566, 15.66044, 25.15089, 45.41507, 87.67941, 173.3303, 344.6342", \
                        "16.80689, 21.54465, 30.0304, 48.77261, 89.05358, 173.3326, 344.6379", \
                        "26.29936, 31.9838, 41.57629, 58.78939, 96.04225, 176.3315, 344.6582", \
                        "43.30915, 50.67946, 62.28965, 81.80909, 116.3258, 190.6158, 350.8903", \
                        "74.33928, 83.978, 99.23124, 123.1742, 162.2473, 231.4257, 379.7423");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_INVx1_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
                    values ("0.1948475, 0.1989464, 0.2015008, 0.2012518, 0.1972872, 0.1869955, 0.1649972", \
                        "0.1964169, 0.1982542, 0.2002082, 0.2001236, 0.1964257, 0.1864263, 0.1646452", \
                        "0.2150397, 0.2102549, 0.2066592, 0.2033833, 0.1977123, 0.1869508, 0.1647986", \
                        "0.2714316, 0.2562842, 0.2396352, 0.2243222, 0.2100588, 0.1932389, 0.1678871", \
                        "0.4033296, 0.3764126, 0.3402662, 0.2993985, 0.260111, 0.2235319, 0.1843313", \
                        "0.6864842, 0.6463087, 0.5875976, 0.5091962, 0.4194178, 0.3319015, 0.2506687", \
                        "1.274979, 1.219378, 1.13319, 1.010627, 0.8472677, 0.6596263, 0.475637");
                }
                fall_power ("energy_INVx1_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
                    values ("-0.03711768, -0.0330213, -0.02935847, -0.02599816, -0.02188753, -0.01517868, -0.002571278", \
                        "-0.0360218, -0.03312063, -0.02982265, -0.02634009, -0.02207037, -0.01526283, -0.002591445", \
                        "-0.02099551, -0.02321509, -0.02383842, -0.02296303, -0.02018273, -0.01417605, -0.002001726", \
                        "0.02879872, 0.01591126, 0.0041127, -0.004549384, -0.009003404, -0.007795647, 0.001620451", \
                        "0.1537579, 0.1250748, 0.0916988, 0.05978227, 0.03442132, 0.01904509, 0.01697479", \
                        "0.4317308, 0.3842283, 0.3194277, 0.2443436, 0.1716035, 0.1125538, 0.07515526", \
                        "1.016579, 0.9489729, 0.8467846, 0.7091294, 0.550177, 0.3954471, 0.2689598");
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
                    values ("7.564163, 10.01156, 14.83184, 24.38499, 43.44008, 81.50406, 157.6038", \
                        "8.647246, 11.06197, 15.86364, 25.4139, 44.45773, 82.52246, 158.6232", \
                        "10.92861, 13.43548, 18.13045, 27.59967, 46.5903, 84.61361, 160.6954", \
                        "14.38192, 17.50758, 22.93203, 32.30295, 51.08446, 88.94615, 164.9343", \
                        "19.91848, 23.77544, 30.45582, 41.73857, 60.65634, 98.06017, 173.6694", \
                        "29.04387, 33.91389, 42.24416, 56.19194, 79.27726, 117.3711, 192.0153", \
                        "44.45752, 50.76902, 61.4186, 78.95364, 107.5583, 154.3141, 230.8059");
                }
                rise_transition ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("11.66337, 17.13021, 28.0855, 49.99241, 93.78022, 181.3225, 356.3772", \
                        "12.48911, 17.62464, 28.22344, 49.99286, 93.78095, 181.3254, 356.3776", \
                        "14.976, 19.68501, 29.67588, 50.58762, 93.7853, 181.3275, 356.3742", \
                        "20.98456, 25.21678, 34.26764, 53.85687, 95.3094, 181.375, 356.3719", \
                        "31.25403, 36.53923, 45.77577, 63.50193, 102.2269, 184.7435, 356.5414", \
                        "49.94104, 56.46399, 67.54582, 86.59854, 121.9711, 198.9801, 363.6021", \
                        "84.85552, 92.95667, 106.4291, 129.2339, 168.1559, 238.8701, 392.4367");
                }
                cell_fall ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("6.371161, 8.542678, 12.81665, 21.29297, 38.19885, 71.98554, 139.5425", \
                        "6.903432, 9.063667, 13.33767, 21.82335, 38.738, 72.53994, 140.0969", \
                        "7.50515, 10.00282, 14.43652, 22.87954, 39.76674, 73.54711, 141.1513", \
                        "8.045007, 11.0626, 16.21735, 25.21025, 41.96924, 75.64215, 143.1586", \
                        "7.87195, 11.72573, 18.14497, 28.70951, 46.7296, 80.16688, 147.3942", \
                        "5.695104, 10.65216, 18.93924, 32.28558, 53.73548, 89.82016, 156.5808", \
                        "-1.345072, 5.015546, 15.78435, 33.19974, 60.57179, 103.8196, 176.0488");
                }
                fall_transition ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("8.926926, 13.63041, 23.09726, 42.05477, 79.97355, 155.8135, 307.4904", \
                        "9.619385, 14.10929, 23.31405, 42.06017, 79.97156, 155.8123, 307.49", \
                        "11.8517, 15.84198, 24.55435, 42.76151, 80.09448, 155.8135, 307.4908", \
                        "16.77362, 20.78017, 28.5739, 45.57446, 81.65725, 156.1514, 307.4888", \
                        "26.46218, 30.56258, 38.489, 54.19719, 87.6909, 159.4532, 308.2326", \
                        "44.32766, 49.02902, 57.81963, 74.02932, 105.3513, 171.9805, 315.0735", \
                        "78.23517, 83.29328, 93.78163, 112.1929, 144.9735, 207.5433, 340.6551");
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
                    values ("7.564163, 10.01156, 14.83184, 24.38499, 43.44008, 81.50406, 157.6038", \
                        "8.647246, 11.06197, 15.86364, 25.4139, 44.45773, 82.52246, 158.6232", \
                        "10.92861, 13.43548, 18.13045, 27.59967, 46.5903, 84.61361, 160.6954", \
                        "14.38192, 17.50758, 22.93203, 32.30295, 51.08446, 88.94615, 164.9343", \
                        "19.91848, 23.77544, 30.45582, 41.73857, 60.65634, 98.06017, 173.6694", \
                        "29.04387, 33.91389, 42.24416, 56.19194, 79.27726, 117.3711, 192.0153", \
                        "44.45752, 50.76902, 61.4186, 78.95364, 107.5583, 154.3141, 230.8059");
                }
                rise_transition ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("11.66337, 17.13021, 28.0855, 49.99241, 93.78022, 181.3225, 356.3772", \
                        "12.48911, 17.62464, 28.22344, 49.99286, 93.78095, 181.3254, 356.3776", \
                        "14.976, 19.68501, 29.67588, 50.58762, 93.7853, 181.3275, 356.3742", \
                        "20.98456, 25.21678, 34.26764, 53.85687, 95.3094, 181.375, 356.3719", \
                        "31.25403, 36.53923, 45.77577, 63.50193, 102.2269, 184.7435, 356.5414", \
                        "49.94104, 56.46399, 67.54582, 86.59854, 121.9711, 198.9801, 363.6021", \
                        "84.85552, 92.95667, 106.4291, 129.2339, 168.1559, 238.8701, 392.4367");
                }
                cell_fall ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("6.371161, 8.542678, 12.81665, 21.29297, 38.19885, 71.98554, 139.5425", \
                        "6.903432, 9.063667, 13.33767, 21.82335, 38.738, 72.53994, 140.0969", \
                        "7.50515, 10.00282, 14.43652, 22.87954, 39.76674, 73.54711, 141.1513", \
                        "8.045007, 11.0626, 16.21735, 25.21025, 41.96924, 75.64215, 143.1586", \
                        "7.87195, 11.72573, 18.14497, 28.70951, 46.7296, 80.16688, 147.3942", \
                        "5.695104, 10.65216, 18.93924, 32.28558, 53.73548, 89.82016, 156.5808", \
                        "-1.345072, 5.015546, 15.78435, 33.19974, 60.57179, 103.8196, 176.0488");
                }
                fall_transition ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("8.926926, 13.63041, 23.09726, 42.05477, 79.97355, 155.8135, 307.4904", \
                        "9.619385, 14.10929, 23.31405, 42.06017, 79.97156, 155.8123, 307.49", \
                        "11.8517, 15.84198, 24.55435, 42.76151, 80.09448, 155.8135, 307.4908", \
                        "16.77362, 20.78017, 28.5739, 45.57446, 81.65725, 156.1514, 307.4888", \
                        "26.46218, 30.56258, 38.489, 54.19719, 87.6909, 159.4532, 308.2326", \
                        "44.32766, 49.02902, 57.81963, 74.02932, 105.3513, 171.9805, 315.0735", \
                        "78.23517, 83.29328, 93.78163, 112.1929, 144.9735, 207.5433, 340.6551");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("0.2242661, 0.2255063, 0.2259098, 0.2239881, 0.2184226, 0.2059549, 0.1802714", \
                        "0.2255356, 0.2257591, 0.2255951, 0.2236588, 0.2178017, 0.205405, 0.1798112", \
                        "0.2390452, 0.2358537, 0.2321307, 0.2274775, 0.2199216, 0.2062372, 0.1800285", \
                        "0.2813915, 0.272203, 0.2602973, 0.2468616, 0.2321357, 0.2130755, 0.1835579", \
                        "0.3823696, 0.3664974, 0.3424489, 0.3114595, 0.2775994, 0.2421758, 0.1999564", \
                        "0.6005901, 0.5774967, 0.5404498, 0.4853098, 0.415238, 0.3398836, 0.2628315", \
                        "1.054103, 1.023845, 0.9716649, 0.8906611, 0.7723777, 0.6237694, 0.4649685");
                }
                fall_power ("energy_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("-0.02347551, -0.020934, -0.01811768, -0.01474049, -0.009686376, -0.000656625, 0.01682772", \
                        "-0.02388206, -0.02165401, -0.0188221, -0.01523296, -0.01000533, -0.0008127335, 0.01675762", \
                        "-0.01471934, -0.01497251, -0.01435997, -0.01246687, -0.008351737, 8.928426e-05, 0.01722656", \
                        "0.02105634, 0.01484967, 0.008519233, 0.003735216, 0.002221379, 0.006473233, 0.02082878", \
                        "0.1168903, 0.1012262, 0.08117972, 0.06018168, 0.04270694, 0.03317566, 0.03701884", \
                        "0.333624, 0.3072588, 0.2682124, 0.2187026, 0.1667943, 0.1226518, 0.09615414", \
                        "0.79006, 0.7520955, 0.6923935, 0.605713, 0.4966077, 0.382121, 0.2839754");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("6.896111, 9.435497, 14.35096, 23.97772, 43.07752, 81.16587, 157.2747", \
                        "7.936412, 10.41428, 15.31005, 24.95503, 44.06794, 82.17429, 158.2971", \
                        "9.94455, 12.71979, 17.48246, 27.05293, 46.14092, 84.23508, 160.3586", \
                        "12.77774, 16.24191, 22.04281, 31.63131, 50.53271, 88.49925, 164.5622", \
                        "17.1325, 21.52965, 28.80282, 40.65728, 59.93311, 97.48915, 173.217", \
                        "23.80597, 29.5685, 38.90309, 53.89426, 77.89112, 116.534, 191.3968", \
                        "34.21026, 41.80344, 54.13472, 73.54985, 104.0702, 152.3646, 229.7417");
                }
                rise_transition ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("9.605961, 15.07326, 26.01034, 47.88748, 91.6426, 179.1533, 354.1717", \
                        "10.36483, 15.4579, 26.04541, 47.88759, 91.64266, 179.1502, 354.1697", \
                        "12.92121, 17.53308, 27.46773, 48.37649, 91.64128, 179.15, 354.1663", \
                        "18.80388, 23.18841, 32.06282, 51.59577, 93.06234, 179.1713, 354.1747", \
                        "28.45391, 34.04417, 43.70307, 61.24127, 99.94928, 182.4718, 354.3176", \
                        "46.34283, 53.05068, 64.65658, 84.32146, 119.6606, 196.6708, 361.3071", \
                        "79.26061, 87.40939, 101.9994, 125.8213, 165.6167, 236.7362, 390.3109");
                }
                cell_fall ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("6.261145, 8.465642, 12.76971, 21.26569, 38.17158, 71.96608, 139.5272", \
                        "7.179911, 9.356911, 13.65397, 22.15883, 39.07548, 72.83576, 140.4006", \
                        "8.459495, 11.17984, 15.59098, 24.04881, 40.94451, 74.70144, 142.1689", \
                        "9.882509, 13.33363, 18.99353, 28.07316, 44.84705, 78.51739, 145.9531", \
                        "11.23761, 15.70327, 23.0266, 34.6533, 53.03136, 86.44504, 153.6663", \
                        "11.74439, 17.63345, 27.18029, 42.35792, 65.98409, 102.9421, 169.6399", \
                        "10.14787, 17.65654, 30.11334, 50.02188, 80.95668, 128.6287, 202.7615");
                }
                fall_transition ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("8.891001, 13.62243, 23.0974, 42.05436, 79.97374, 155.8129, 307.4899", \
                        "9.909478, 14.23325, 23.28403, 42.0546, 79.9734, 155.8133, 307.4939", \
                        "12.83229, 16.647, 25.03995, 42.86747, 79.99262, 155.8116, 307.4856", \
                        "18.32565, 22.8012, 30.20476, 46.71786, 82.04242, 156.0053, 307.4914", \
                        "27.88617, 32.76843, 41.6445, 57.33716, 90.13001, 160.4085, 308.0071", \
                        "45.56968, 51.60994, 61.8188, 79.61437, 111.487, 176.938, 317.1191", \
                        "78.68385, 86.21027, 99.06412, 120.2093, 155.7289, 219.7737, 350.6701");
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
                    values ("6.896111, 9.435497, 14.35096, 23.97772, 43.07752, 81.16587, 157.2747", \
                        "7.936412, 10.41428, 15.31005, 24.95503, 44.06794, 82.17429, 158.2971", \
                        "9.94455, 12.71979, 17.48246, 27.05293, 46.14092, 84.23508, 160.3586", \
                        "12.77774, 16.24191, 22.04281, 31.63131, 50.53271, 88.49925, 164.5622", \
                        "17.1325, 21.52965, 28.80282, 40.65728, 59.93311, 97.48915, 173.217", \
                        "23.80597, 29.5685, 38.90309, 53.89426, 77.89112, 116.534, 191.3968", \
                        "34.21026, 41.80344, 54.13472, 73.54985, 104.0702, 152.3646, 229.7417");
                }
                rise_transition ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("9.605961, 15.07326, 26.01034, 47.88748, 91.6426, 179.1533, 354.1717", \
                        "10.36483, 15.4579, 26.04541, 47.88759, 91.64266, 179.1502, 354.1697", \
                        "12.92121, 17.53308, 27.46773, 48.37649, 91.64128, 179.15, 354.1663", \
                        "18.80388, 23.18841, 32.06282, 51.59577, 93.06234, 179.1713, 354.1747", \
                        "28.45391, 34.04417, 43.70307, 61.24127, 99.94928, 182.4718, 354.3176", \
                        "46.34283, 53.05068, 64.65658, 84.32146, 119.6606, 196.6708, 361.3071", \
                        "79.26061, 87.40939, 101.9994, 125.8213, 165.6167, 236.7362, 390.3109");
                }
                cell_fall ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("6.261145, 8.465642, 12.76971, 21.26569, 38.17158, 71.96608, 139.5272", \
                        "7.179911, 9.356911, 13.65397, 22.15883, 39.07548, 72.83576, 140.4006", \
                        "8.459495, 11.17984, 15.59098, 24.04881, 40.94451, 74.70144, 142.1689", \
                        "9.882509, 13.33363, 18.99353, 28.07316, 44.84705, 78.51739, 145.9531", \
                        "11.23761, 15.70327, 23.0266, 34.6533, 53.03136, 86.44504, 153.6663", \
                        "11.74439, 17.63345, 27.18029, 42.35792, 65.98409, 102.9421, 169.6399", \
                        "10.14787, 17.65654, 30.11334, 50.02188, 80.95668, 128.6287, 202.7615");
                }
                fall_transition ("delay_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("8.891001, 13.62243, 23.0974, 42.05436, 79.97374, 155.8129, 307.4899", \
                        "9.909478, 14.23325, 23.28403, 42.0546, 79.9734, 155.8133, 307.4939", \
                        "12.83229, 16.647, 25.03995, 42.86747, 79.99262, 155.8116, 307.4856", \
                        "18.32565, 22.8012, 30.20476, 46.71786, 82.04242, 156.0053, 307.4914", \
                        "27.88617, 32.76843, 41.6445, 57.33716, 90.13001, 160.4085, 308.0071", \
                        "45.56968, 51.60994, 61.8188, 79.61437, 111.487, 176.938, 317.1191", \
                        "78.68385, 86.21027, 99.06412, 120.2093, 155.7289, 219.7737, 350.6701");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("0.1823492, 0.1869266, 0.1905777, 0.1911494, 0.1871284, 0.1756376, 0.1505803", \
                        "0.1812134, 0.1841672, 0.1874842, 0.1888799, 0.1855468, 0.1747322, 0.1501288", \
                        "0.1924689, 0.1910229, 0.1903362, 0.1895011, 0.1855232, 0.1744467, 0.1498265", \
                        "0.2315882, 0.223538, 0.2139677, 0.204407, 0.1941244, 0.1788596, 0.152055", \
                        "0.3253581, 0.3104475, 0.288845, 0.2619304, 0.2335715, 0.2036731, 0.1657306", \
                        "0.5274699, 0.5053524, 0.4710415, 0.4211857, 0.3591125, 0.2925066, 0.2229942", \
                        "0.9463701, 0.9169596, 0.8674619, 0.7930622, 0.6867955, 0.5541174, 0.4106914");
                }
                fall_power ("energy_NAND2xp5_ASAP7_75t_SL") {
                    index_1 ("5, 10, 20, 40, 80, 160, 320");
                    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
                    values ("-0.02750079, -0.02381912, -0.019924, -0.01579078, -0.01028895, -0.001066843, 0.01641866", \
                        "-0.02728761, -0.02448908, -0.0208549, -0.01651524, -0.01072189, -0.001287535, 0.01631849", \
                        "-0.01655525, -0.01711883, -0.01637351, -0.01403343, -0.009398305, -0.0005373619, 0.01678335", \
                        "0.01966186, 0.01273558, 0.005927281, 0.001180167, 0.0001214774, 0.004975942, 0.01991727", \
                        "0.1102014, 0.09444085, 0.07437358, 0.05371237, 0.03706012, 0.02870634, 0.03386481", \
                        "0.3103498, 0.2846545, 0.2469016, 0.1994084, 0.1501318, 0.1092284, 0.08606947", \
                        "0.7297311, 0.6936915, 0.6362786, 0.5535264, 0.4504948, 0.3435506, 0.2537007");
                }
            }
        }
    }
}
