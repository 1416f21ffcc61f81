/* Made-up test numbers, not from any kit */
library (synth_ours) {
    define (metastability_tau_rise, timing, float);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    nom_process : 1.0;
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                metastability_tau_rise : 0.06;
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("sky130_fd_sc_hd__dlxtn_1") {
        area : 15.0;
        latch ("IQ", "IQ_N") {
            enable : "!GATE_N";
            data_in : "D";
        }
        pin ("GATE_N") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
