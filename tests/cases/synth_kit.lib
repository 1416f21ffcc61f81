/* Made-up test numbers, not from any kit */
library (synth_kit) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.8;
    cell ("sky130_fd_sc_hd__and2_0") {
        area : 6.0;
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") { direction : "input"; clock : "true"; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }
    cell ("sky130_fd_sc_hd__dfxtp_2") {
        area : 21.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") { direction : "input"; clock : "true"; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        area : 17.0;
        clock_gating_integrated_cell : "latch_posedge";
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L,L H : - : H,H - : - : N";
        }
        pin ("CLK") { direction : "input"; clock : "true"; }
        pin ("GATE") { direction : "input"; }
        pin ("GCLK") { direction : "output"; state_function : "(CLK&M0)"; }
    }
    cell ("sky130_fd_sc_hd__dlxtn_1") {
        area : 15.0;
        latch ("IQ", "IQ_N") {
            enable : "!GATE_N";
            data_in : "D";
        }
        pin ("GATE_N") { direction : "input"; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }
}
