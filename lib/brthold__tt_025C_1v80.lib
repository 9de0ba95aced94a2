/* brthold__tt_025C_1v80 -- Liberty file of the brthold library (NCL threshold gates on
   SKY130), corner tt: process tt, 25 C, 1.80 V.
   Written by scripts/liberty/write_lib.tcl from ngspice runs of
   scripts/liberty/char.tcl on the netlist named below for each cell
   (models: the kit's combined sky130 library, corner tt).
   Thresholds: delay from 50 % of VDD at the input to 50 % at the output;
   transition 20-80 % of VDD (as the kit's files state below).
   Inputs are linear ramps whose 20-80 % time is the table's input transition.
   Z rise (cell_rise, rise_transition, rise_power) of a related pin: the pin is
   the second input to rise, one other input at 1 and the third at 0. Each of
   the two other inputs was characterised as the one at 1; every table point
   holds the greatest (worst) of the two.
   Z fall (cell_fall, fall_transition, fall_power): the related pin is the last
   input to fall, the others at 0.
   Input capacitance: the charge through the input's source over one edge
   (the other inputs at 0, Z stays 0, input transition 0.15 ns) divided by
   VDD, for the rising and the falling edge; capacitance is their mean.
   Internal power (pJ an event): VDD times the charge drawn from VPWR and VPB
   over the event's window (the input's ramp, then 0.5 ns plus 25 ns a pF of load),
   less C_load VDD^2 for a Z rise (the energy that charges the load, which a
   power tool counts as switching power).
   Leakage (nW): VDD times the currents of VPWR and VPB at a DC operating
   point (gmin 1e-21, abstol 1e-15) for every input vector and each state of
   Z it can hold; cell_leakage_power is their mean.
   dont_use: the function feeds Z back (hysteresis); synthesis must not map to
   the cell, which is instanced by name.
   brthold__th23st_1 (from build/cells/th23st/brthold__th23st_1.rc.spice):
     A: cell_rise with B at 1 is the greater at 25 of 25 points, with C at 1 at 0
     B: cell_rise with A at 1 is the greater at 25 of 25 points, with C at 1 at 0
     C: cell_rise with A at 1 is the greater at 25 of 25 points, with B at 1 at 0
     cell_leakage_power is the mean of the 11 leakage_power entries
*/
library ("brthold__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    lu_table_template ("del_5x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
        index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
    }
    power_lut_template ("pwr_5x5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
        index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
    }
    cell ("brthold__th23st_1") {
        area : 27.5264000000;
        cell_footprint : "brthold__th23st";
        cell_leakage_power : 0.0905517360;
        dont_use : true;
        leakage_power () {
            value : 0.0027598800;
            when : "!A&!B&!C&!Z";
        }
        leakage_power () {
            value : 0.0031569811;
            when : "!A&!B&C&!Z";
        }
        leakage_power () {
            value : 0.5129900586;
            when : "!A&!B&C&Z";
        }
        leakage_power () {
            value : 0.0031094627;
            when : "!A&B&!C&!Z";
        }
        leakage_power () {
            value : 0.2175595110;
            when : "!A&B&!C&Z";
        }
        leakage_power () {
            value : 0.0195070608;
            when : "!A&B&C&Z";
        }
        leakage_power () {
            value : 0.0030724943;
            when : "A&!B&!C&!Z";
        }
        leakage_power () {
            value : 0.1918956251;
            when : "A&!B&!C&Z";
        }
        leakage_power () {
            value : 0.0157089564;
            when : "A&!B&C&Z";
        }
        leakage_power () {
            value : 0.0095106492;
            when : "A&B&!C&Z";
        }
        leakage_power () {
            value : 0.0167984172;
            when : "A&B&C&Z";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0033910722;
            rise_capacitance : 0.0033199556;
            fall_capacitance : 0.0034621889;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0060958333;
            rise_capacitance : 0.0060393889;
            fall_capacitance : 0.0061522778;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0063398889;
            rise_capacitance : 0.0063268333;
            fall_capacitance : 0.0063529444;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Z") {
            direction : "output";
            function : "(A&B)|(A&C)|(B&C)|(Z&(A|B|C))";
            max_capacitance : 0.0600000000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("pwr_5x5") {
                    index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
                    values("0.0131637960, 0.0132674400, 0.0134348400, 0.0137217600, 0.0127350000", \
                        "0.0129688920, 0.0130327200, 0.0131713200, 0.0132359400, 0.0122958000", \
                        "0.0128838600, 0.0129407400, 0.0130694400, 0.0133230600, 0.0125568000", \
                        "0.0128344320, 0.0128604600, 0.0129265200, 0.0131086800, 0.0128430000", \
                        "0.0133426800, 0.0133234200, 0.0133160400, 0.0133869600, 0.0135306000");
                }
                fall_power ("pwr_5x5") {
                    index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
                    values("0.0378349200, 0.0382525200, 0.0390787200, 0.0397323000, 0.0400545000", \
                        "0.0379917000, 0.0383707800, 0.0390772800, 0.0397218600, 0.0400480200", \
                        "0.0382185000, 0.0384552000, 0.0389309400, 0.0394664400, 0.0398165400", \
                        "0.0387718200, 0.0388321200, 0.0390063600, 0.0392931000, 0.0396208800", \
                        "0.0407053800, 0.0407070000, 0.0407530800, 0.0409325400, 0.0411854400");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("pwr_5x5") {
                    index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
                    values("0.0136944360, 0.0137757600, 0.0139267800, 0.0141568200, 0.0131004000", \
                        "0.0138828060, 0.0139521600, 0.0140535000, 0.0141267600, 0.0131274000", \
                        "0.0140254560, 0.0140851800, 0.0142165800, 0.0145022400, 0.0137052000", \
                        "0.0142045560, 0.0142441200, 0.0143380800, 0.0145490400, 0.0142974000", \
                        "0.0145727460, 0.0145782000, 0.0146044800, 0.0147276000, 0.0149130000");
                }
                fall_power ("pwr_5x5") {
                    index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
                    values("0.0376056000, 0.0380174400, 0.0387131400, 0.0393552000, 0.0396988200", \
                        "0.0376819200, 0.0380536200, 0.0386942400, 0.0393409800, 0.0396385200", \
                        "0.0377272800, 0.0379580400, 0.0384120000, 0.0389196000, 0.0392401800", \
                        "0.0381585600, 0.0382246200, 0.0383774400, 0.0386609400, 0.0389615400", \
                        "0.0401763600, 0.0401720400, 0.0402004800, 0.0403543800, 0.0405682200");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("pwr_5x5") {
                    index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
                    values("0.0110581560, 0.0111278520, 0.0112597200, 0.0114103800, 0.0102456000", \
                        "0.0110660220, 0.0111397680, 0.0112469400, 0.0112798800, 0.0102096000", \
                        "0.0110748780, 0.0111338280, 0.0112604400, 0.0114903000, 0.0106524000", \
                        "0.0113235840, 0.0113601960, 0.0114444000, 0.0116064000, 0.0113292000", \
                        "0.0119894760, 0.0119930400, 0.0120137400, 0.0121158000, 0.0122580000");
                }
                fall_power ("pwr_5x5") {
                    index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
                    values("0.0345771000, 0.0348759000, 0.0353485800, 0.0357307200, 0.0359339400", \
                        "0.0346798800, 0.0349358400, 0.0353844000, 0.0358016400, 0.0360007200", \
                        "0.0349151400, 0.0350850600, 0.0354182400, 0.0357570000, 0.0360172800", \
                        "0.0360154800, 0.0360630000, 0.0361872000, 0.0364316400, 0.0366921000", \
                        "0.0397260000, 0.0396964800, 0.0396927000, 0.0398028600, 0.0400039200");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5") {
                    index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
                    values("0.1586964000, 0.1740866000, 0.2097948000, 0.3196196000, 0.6179370000", \
                        "0.1728963000, 0.1883228000, 0.2241659000, 0.3333089000, 0.6315127000", \
                        "0.2087068000, 0.2241038000, 0.2599384000, 0.3694571000, 0.6677250000", \
                        "0.3034838000, 0.3199844000, 0.3573528000, 0.4687277000, 0.7672370000", \
                        "0.4149420000, 0.4352837000, 0.4780837000, 0.5941176000, 0.8943234000");
                }
                rise_transition ("del_5x5") {
                    index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
                    values("0.0598439700, 0.0746065300, 0.1137079000, 0.2555081000, 0.6765520000", \
                        "0.0597639500, 0.0744916800, 0.1136153000, 0.2553266000, 0.6762549000", \
                        "0.0598226700, 0.0745519700, 0.1136152000, 0.2552612000, 0.6762846000", \
                        "0.0667567000, 0.0807586800, 0.1184715000, 0.2577763000, 0.6764510000", \
                        "0.0880166500, 0.1006056000, 0.1343496000, 0.2654564000, 0.6796447000");
                }
                cell_fall ("del_5x5") {
                    index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
                    values("0.2586471000, 0.2731970000, 0.3057098000, 0.3921665000, 0.5694357000", \
                        "0.2714376000, 0.2860753000, 0.3187972000, 0.4049923000, 0.5823800000", \
                        "0.2945642000, 0.3091897000, 0.3418902000, 0.4286388000, 0.6062795000", \
                        "0.3681358000, 0.3833334000, 0.4171136000, 0.5055674000, 0.6846997000", \
                        "0.5045597000, 0.5222179000, 0.5609261000, 0.6591480000, 0.8508767000");
                }
                fall_transition ("del_5x5") {
                    index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
                    values("0.0559632800, 0.0675504900, 0.0949968000, 0.1718307000, 0.3399400000", \
                        "0.0559719100, 0.0675710000, 0.0949670400, 0.1717654000, 0.3398315000", \
                        "0.0560056600, 0.0675581000, 0.0951258200, 0.1719793000, 0.3399350000", \
                        "0.0594582100, 0.0711143300, 0.0987776400, 0.1747455000, 0.3417257000", \
                        "0.0724276500, 0.0852718700, 0.1150492000, 0.1931059000, 0.3613192000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5") {
                    index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
                    values("0.1704002000, 0.1857280000, 0.2213323000, 0.3314921000, 0.6297329000", \
                        "0.1849650000, 0.2003939000, 0.2363575000, 0.3455443000, 0.6436815000", \
                        "0.2158147000, 0.2312263000, 0.2671591000, 0.3769311000, 0.6751600000", \
                        "0.2973832000, 0.3139551000, 0.3516561000, 0.4638906000, 0.7626993000", \
                        "0.4099316000, 0.4286876000, 0.4701973000, 0.5863744000, 0.8877380000");
                }
                rise_transition ("del_5x5") {
                    index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
                    values("0.0598238400, 0.0745579300, 0.1136356000, 0.2555640000, 0.6765524000", \
                        "0.0597629100, 0.0744960100, 0.1135466000, 0.2552950000, 0.6763752000", \
                        "0.0597497700, 0.0744867300, 0.1137035000, 0.2553327000, 0.6762577000", \
                        "0.0655034500, 0.0801569500, 0.1187260000, 0.2584696000, 0.6766670000", \
                        "0.0891691100, 0.1016770000, 0.1346355000, 0.2650685000, 0.6808778000");
                }
                cell_fall ("del_5x5") {
                    index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
                    values("0.2553387000, 0.2698442000, 0.3018710000, 0.3886781000, 0.5655920000", \
                        "0.2664316000, 0.2810361000, 0.3136498000, 0.3995735000, 0.5765975000", \
                        "0.2917811000, 0.3063866000, 0.3389789000, 0.4252978000, 0.6025853000", \
                        "0.3836266000, 0.3988151000, 0.4326275000, 0.5209984000, 0.7002016000", \
                        "0.5512849000, 0.5694086000, 0.6082828000, 0.7051697000, 0.8984307000");
                }
                fall_transition ("del_5x5") {
                    index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
                    values("0.0559091500, 0.0673744200, 0.0946339500, 0.1710863000, 0.3394304000", \
                        "0.0558934400, 0.0674246500, 0.0947254300, 0.1712188000, 0.3395098000", \
                        "0.0559187400, 0.0675106700, 0.0948793300, 0.1713794000, 0.3395853000", \
                        "0.0598271500, 0.0714996900, 0.0989178300, 0.1748954000, 0.3415435000", \
                        "0.0762176800, 0.0882808300, 0.1161687000, 0.1923875000, 0.3649762000");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5") {
                    index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
                    values("0.1546383000, 0.1695796000, 0.2044953000, 0.3134856000, 0.6107808000", \
                        "0.1678654000, 0.1829173000, 0.2182013000, 0.3263601000, 0.6237375000", \
                        "0.1970101000, 0.2120316000, 0.2472681000, 0.3559661000, 0.6535694000", \
                        "0.2729492000, 0.2890917000, 0.3259657000, 0.4367998000, 0.7350506000", \
                        "0.3721035000, 0.3910967000, 0.4322134000, 0.5471426000, 0.8470553000");
                }
                rise_transition ("del_5x5") {
                    index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
                    values("0.0578938000, 0.0726676000, 0.1118799000, 0.2543103000, 0.6758180000", \
                        "0.0579102900, 0.0726322000, 0.1118607000, 0.2541488000, 0.6758256000", \
                        "0.0580125400, 0.0727990000, 0.1120253000, 0.2541664000, 0.6757383000", \
                        "0.0640430100, 0.0784229100, 0.1166308000, 0.2570588000, 0.6761982000", \
                        "0.0796869100, 0.0930511500, 0.1287963000, 0.2633618000, 0.6787971000");
                }
                cell_fall ("del_5x5") {
                    index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
                    values("0.2139381000, 0.2283158000, 0.2601297000, 0.3446460000, 0.5193216000", \
                        "0.2242837000, 0.2387050000, 0.2706598000, 0.3549572000, 0.5297618000", \
                        "0.2533270000, 0.2677606000, 0.2997589000, 0.3843871000, 0.5595345000", \
                        "0.3564928000, 0.3712609000, 0.4039415000, 0.4915023000, 0.6696578000", \
                        "0.5169728000, 0.5359435000, 0.5754112000, 0.6704865000, 0.8637947000");
                }
                fall_transition ("del_5x5") {
                    index_1("0.0100000000, 0.0500000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");
                    values("0.0553122100, 0.0665365400, 0.0933489000, 0.1686648000, 0.3371194000", \
                        "0.0553598800, 0.0666422000, 0.0932608900, 0.1688075000, 0.3372483000", \
                        "0.0554423700, 0.0667133700, 0.0936139000, 0.1690692000, 0.3374874000", \
                        "0.0595257800, 0.0704118900, 0.0974316600, 0.1742838000, 0.3410179000", \
                        "0.0825180400, 0.0937584300, 0.1188440000, 0.1906918000, 0.3677766000");
                }
            }
        }
    }
}
