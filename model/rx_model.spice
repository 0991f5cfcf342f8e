* festoon-rx receiver model: lumped coupler and hybrid around Verilog-A mixers and IF chains
* The decks must load build/model/rx_mixer_va.osdi and rx_ifamp_va.osdi (pre_osdi) first.

.model rx_mixer_card rx_mixer_va
.model rx_ifamp_card rx_ifamp_va

.subckt rx_model RF_IN IF_P IF_N VSS
+ flo=25e9 r_port_i=35 c_port_i=118f r_port_q=35 c_port_q=118f r_out=400
+ mix_gain_i=1 mix_phase_i=0 mix_a3c_i=0 mix_a3s_i=0
+ mix_gain_q=1 mix_phase_q=0 mix_a3c_q=0 mix_a3s_q=0
+ if_gm_i=0.01 if_theta_i=0 if_a3c_i=0 if_a3s_i=0
+ if_gm_q=0.01 if_theta_q=0 if_a3c_q=0 if_a3s_q=0

* RF split
XCPL RF_IN RFI RFQ VSS rx_coupler

* mixers
NMIXI RFI IIP IIN VSS rx_mixer_card flo={flo} r_port={r_port_i} c_port={c_port_i}
+ gain={mix_gain_i} phase={mix_phase_i} a3c={mix_a3c_i} a3s={mix_a3s_i}
NMIXQ RFQ QIP QIN VSS rx_mixer_card flo={flo} r_port={r_port_q} c_port={c_port_q}
+ gain={mix_gain_q} phase={mix_phase_q} a3c={mix_a3c_q} a3s={mix_a3s_q}

* IF chains
NAMPI IIP IIN OIP OIN VSS rx_ifamp_card gm={if_gm_i} theta={if_theta_i}
+ a3c={if_a3c_i} a3s={if_a3s_i} r_out={r_out}
NAMPQ QIP QIN OQP OQN VSS rx_ifamp_card gm={if_gm_q} theta={if_theta_q}
+ a3c={if_a3c_q} a3s={if_a3s_q} r_out={r_out}

* IF combining, Q into the first input as in the receiver
XHYB OQP OQN OIP OIN IF_P IF_N VSS rx_hybrid
.ends rx_model
