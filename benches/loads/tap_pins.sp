* Stand-ins for dll_detect, dll_div8 and the spine's trunk buffers in the benches at fixed codes,
* where nothing reads the detectors', the divider's or the spine's outputs. Every block that a tap
* drives stays on transistors as dll_detect holds it: dll_refbuf on taps 0 and 8, the false-lock
* detector's four tap buffers, the activity detector's tap buffer, the eleven dummies and the trunk
* buffer's input, latch and middle stages, so every tap still carries two tap buffer inputs and a
* spine buffer on each side. The blocks behind those buffers, which no tap sees but through a
* buffer, are their input pins alone: a gate is 0.107 fF a fin (INVx1_ASAP7_75t_L's 0.643 fF input
* over its six fins in the typical LVT Liberty of the flow's asap7 platform) and a
* DFFHQNx1_ASAP7_75t_L pin is its Liberty capacitance there. The outputs are held low through 1
* GOhm. Against the whole blocks, the taps' edges and the CPU of the line deck are in doc/notes/tap-
* pins.md. A bench that reads the IP's own current on a shared rail (the supply bench) keeps the
* whole blocks.

.subckt dll_detect_pins t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n early q2 q3 q5 act vdd vss

* bang-bang detector: dll_refbuf, then the BBPD's input pins
xrefbuf t0p t0n t8p t8n bbclk dp dn vdd vss dll_refbuf
Cbb_clk bbclk vss 1.93f ; dll_bbpd's clock: Ntail (12 fins), Npre_a, Npre_b and Neq_x (2 fins each)
Cbb_inp dp vss 0.86f ; dll_bbpd's data input: Nbp_n and Nbp_p, 4 fins each
Cbb_inn dn vss 0.86f ; as Cbb_inp, on Nbn_n and Nbn_p
Rearly early vss 1g ; the BBPD's output

* false-lock detector: dll_fld's tap buffers, then its flip-flops' pins
xfb0 t0p t0n clk clkb vdd vss dll_tapbuf
xfb2 t2p t2n d2b d2 vdd vss dll_tapbuf
xfb3 t3p t3n d3b d3 vdd vss dll_tapbuf
xfb5 t5p t5n d5b d5 vdd vss dll_tapbuf
Cfld_clk clk vss 2.35f ; three clock pins (0.490 fF each), Ndclk's six fins and dll_fld's 0.24 fF
Cfld_d2 d2 vss 2.64f ; a D pin (0.591 fF), Nk2's twelve fins, dll_fld's 0.26 fF, and its 0.25 fF to k2 twice for k2's opposite swing
Cfld_d3 d3 vss 2.64f ; as Cfld_d2
Cfld_d5 d5 vss 2.64f ; as Cfld_d2
Rq2 q2 vss 1g ; the FLD's outputs
Rq3 q3 vss 1g
Rq5 q5 vss 1g

* activity: its tap buffer, then dll_act's clock pin
xactbuf t8p t8n actclk actclkb vdd vss dll_tapbuf
Cact_clk actclk vss 0.43f ; toggle 1's clock: Na1p2, Na1p3, Na1n3 and Na1n4, one fin each
Ract act vss 1g ; the activity output

* dummies, as in dll_detect
xdummy1a t1p t1n dummy1ap dummy1an vdd vss dll_tapbuf
xdummy1b t1p t1n dummy1bp dummy1bn vdd vss dll_tapbuf
xdummy2 t2p t2n dummy2p dummy2n vdd vss dll_tapbuf
xdummy3 t3p t3n dummy3p dummy3n vdd vss dll_tapbuf
xdummy4a t4p t4n dummy4ap dummy4an vdd vss dll_tapbuf
xdummy4b t4p t4n dummy4bp dummy4bn vdd vss dll_tapbuf
xdummy5 t5p t5n dummy5p dummy5n vdd vss dll_tapbuf
xdummy6a t6p t6n dummy6ap dummy6an vdd vss dll_tapbuf
xdummy6b t6p t6n dummy6bp dummy6bn vdd vss dll_tapbuf
xdummy7a t7p t7n dummy7ap dummy7an vdd vss dll_tapbuf
xdummy7b t7p t7n dummy7bp dummy7bn vdd vss dll_tapbuf

* the local nets' wire, as dll_detect, dll_fld and dll_act carry it
Cw_bbclk bbclk vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_clk clk vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d5 d5 vss {cwire}
Cw_d2b d2b vss {cwire}
Cw_d3b d3b vss {cwire}
Cw_d5b d5b vss {cwire}
Cw_actclk actclk vss {cwire}
Cw_actclkb actclkb vss {cwire}
Cw_actin actclk vss {cwire} ; dll_act's own wire on its clock
.ends dll_detect_pins

* the divider's clock pin: stage 1's Np1b, Np2, Nn2b and Nn3a, one fin each
.subckt dll_div8_pins clk lclk vdd vss
Cclk clk vss 0.43f
Rlclk lclk vss 1g
.ends dll_div8_pins

* a trunk buffer of the spine up to its middle stage, as dll_spinebuf; its output stage and output
* latch are the gates on drvp and drvn
.subckt dll_spinebuf_pins inp inn outp outn vdd vss
Nin_p_n midn inp vss vss nmos_lvt l=20n nfin=2 ; as dll_spinebuf, which the tap drives
Nin_p_p midn inp vdd vdd pmos_lvt l=20n nfin=1 ; as dll_spinebuf
Nin_n_n midp inn vss vss nmos_lvt l=20n nfin=2 ; as dll_spinebuf
Nin_n_p midp inn vdd vdd pmos_lvt l=20n nfin=1 ; as dll_spinebuf
Nlatch_in_p_n midp midn vss vss nmos_lvt l=20n nfin=1 ; as dll_spinebuf, which sets midn's edge
Nlatch_in_p_p midp midn vdd vdd pmos_lvt l=20n nfin=1 ; as dll_spinebuf
Nlatch_in_n_n midn midp vss vss nmos_lvt l=20n nfin=1 ; as dll_spinebuf
Nlatch_in_n_p midn midp vdd vdd pmos_lvt l=20n nfin=1 ; as dll_spinebuf
Nmid_p_n drvp midn vss vss nmos_lvt l=20n nfin=6 ; as dll_spinebuf, which loads midn
Nmid_p_p drvp midn vdd vdd pmos_lvt l=20n nfin=4 ; as dll_spinebuf
Nmid_n_n drvn midp vss vss nmos_lvt l=20n nfin=6 ; as dll_spinebuf
Nmid_n_p drvn midp vdd vdd pmos_lvt l=20n nfin=4 ; as dll_spinebuf
Cgate_p drvp vss 3.43f ; Nout_n_n and Nout_n_p, 16 fins each
Cgate_n drvn vss 3.43f ; Nout_p_n and Nout_p_p, 16 fins each
Routp outp vss 1g ; the trunk, held low
Routn outn vss 1g
Cmidp midp vss {cwire}
Cmidn midn vss {cwire}
Cdrvp drvp vss {cwire}
Cdrvn drvn vss {cwire}
.ends dll_spinebuf_pins
