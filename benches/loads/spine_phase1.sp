* Stand-in for dll_spine in the loop bench's whole-IP runs: every trunk buffer with its trunk, and
* the four lane buffers of phase 1 alone, on their own supply source so that the bench can count
* the lanes' power eight times. The lanes do not reach back to the taps: against dll_spine with the
* lanes' loads, a trunk buffer a tap with the taps' wire moved no tap edge by more than 0.002 ps at
* tt, ss and ff (doc/notes/loop-whole-ip-spine.md). The other lane outputs carry a 1 Gohm
* resistor each, so they have a DC path.
.subckt dll_spine t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ l0p1p l0p1n l0p2p l0p2n l0p3p l0p3n l0p4p l0p4n l0p5p l0p5n l0p6p l0p6n l0p7p l0p7n l0p8p l0p8n l1p1p l1p1n l1p2p l1p2n l1p3p l1p3n l1p4p l1p4n l1p5p l1p5n l1p6p l1p6n l1p7p l1p7n l1p8p l1p8n
+ l2p1p l2p1n l2p2p l2p2n l2p3p l2p3n l2p4p l2p4n l2p5p l2p5n l2p6p l2p6n l2p7p l2p7n l2p8p l2p8n l3p1p l3p1n l3p2p l3p2n l3p3p l3p3n l3p4p l3p4n l3p5p l3p5n l3p6p l3p6n l3p7p l3p7n l3p8p l3p8n vdd vss

* the lanes' supply, measured as i(v.xana.xspine.vlanes)
vlanes vdd vddlanes 0

* phase 1
xtrunk1 t1p t1n trunk1p trunk1n vdd vss dll_spinebuf
Ctrunk1p_01 trunk1p vss {8f*cfac}
Ctrunk1p_12 trunk1p vss {8f*cfac}
Ctrunk1p_23 trunk1p vss {8f*cfac}
Ctrunk1p_w trunk1p vss {cwire}
Ctrunk1n_01 trunk1n vss {8f*cfac}
Ctrunk1n_12 trunk1n vss {8f*cfac}
Ctrunk1n_23 trunk1n vss {8f*cfac}
Ctrunk1n_w trunk1n vss {cwire}
xlane0p1 trunk1p trunk1n l0p1p l0p1n vddlanes vss dll_spinebuf
xlane1p1 trunk1p trunk1n l1p1p l1p1n vddlanes vss dll_spinebuf
xlane2p1 trunk1p trunk1n l2p1p l2p1n vddlanes vss dll_spinebuf
xlane3p1 trunk1p trunk1n l3p1p l3p1n vddlanes vss dll_spinebuf

* phase 2
xtrunk2 t2p t2n trunk2p trunk2n vdd vss dll_spinebuf
Ctrunk2p_01 trunk2p vss {8f*cfac}
Ctrunk2p_12 trunk2p vss {8f*cfac}
Ctrunk2p_23 trunk2p vss {8f*cfac}
Ctrunk2p_w trunk2p vss {cwire}
Ctrunk2n_01 trunk2n vss {8f*cfac}
Ctrunk2n_12 trunk2n vss {8f*cfac}
Ctrunk2n_23 trunk2n vss {8f*cfac}
Ctrunk2n_w trunk2n vss {cwire}

* phase 3
xtrunk3 t3p t3n trunk3p trunk3n vdd vss dll_spinebuf
Ctrunk3p_01 trunk3p vss {8f*cfac}
Ctrunk3p_12 trunk3p vss {8f*cfac}
Ctrunk3p_23 trunk3p vss {8f*cfac}
Ctrunk3p_w trunk3p vss {cwire}
Ctrunk3n_01 trunk3n vss {8f*cfac}
Ctrunk3n_12 trunk3n vss {8f*cfac}
Ctrunk3n_23 trunk3n vss {8f*cfac}
Ctrunk3n_w trunk3n vss {cwire}

* phase 4
xtrunk4 t4p t4n trunk4p trunk4n vdd vss dll_spinebuf
Ctrunk4p_01 trunk4p vss {8f*cfac}
Ctrunk4p_12 trunk4p vss {8f*cfac}
Ctrunk4p_23 trunk4p vss {8f*cfac}
Ctrunk4p_w trunk4p vss {cwire}
Ctrunk4n_01 trunk4n vss {8f*cfac}
Ctrunk4n_12 trunk4n vss {8f*cfac}
Ctrunk4n_23 trunk4n vss {8f*cfac}
Ctrunk4n_w trunk4n vss {cwire}

* phase 5
xtrunk5 t5p t5n trunk5p trunk5n vdd vss dll_spinebuf
Ctrunk5p_01 trunk5p vss {8f*cfac}
Ctrunk5p_12 trunk5p vss {8f*cfac}
Ctrunk5p_23 trunk5p vss {8f*cfac}
Ctrunk5p_w trunk5p vss {cwire}
Ctrunk5n_01 trunk5n vss {8f*cfac}
Ctrunk5n_12 trunk5n vss {8f*cfac}
Ctrunk5n_23 trunk5n vss {8f*cfac}
Ctrunk5n_w trunk5n vss {cwire}

* phase 6
xtrunk6 t6p t6n trunk6p trunk6n vdd vss dll_spinebuf
Ctrunk6p_01 trunk6p vss {8f*cfac}
Ctrunk6p_12 trunk6p vss {8f*cfac}
Ctrunk6p_23 trunk6p vss {8f*cfac}
Ctrunk6p_w trunk6p vss {cwire}
Ctrunk6n_01 trunk6n vss {8f*cfac}
Ctrunk6n_12 trunk6n vss {8f*cfac}
Ctrunk6n_23 trunk6n vss {8f*cfac}
Ctrunk6n_w trunk6n vss {cwire}

* phase 7
xtrunk7 t7p t7n trunk7p trunk7n vdd vss dll_spinebuf
Ctrunk7p_01 trunk7p vss {8f*cfac}
Ctrunk7p_12 trunk7p vss {8f*cfac}
Ctrunk7p_23 trunk7p vss {8f*cfac}
Ctrunk7p_w trunk7p vss {cwire}
Ctrunk7n_01 trunk7n vss {8f*cfac}
Ctrunk7n_12 trunk7n vss {8f*cfac}
Ctrunk7n_23 trunk7n vss {8f*cfac}
Ctrunk7n_w trunk7n vss {cwire}

* phase 8
xtrunk8 t8p t8n trunk8p trunk8n vdd vss dll_spinebuf
Ctrunk8p_01 trunk8p vss {8f*cfac}
Ctrunk8p_12 trunk8p vss {8f*cfac}
Ctrunk8p_23 trunk8p vss {8f*cfac}
Ctrunk8p_w trunk8p vss {cwire}
Ctrunk8n_01 trunk8n vss {8f*cfac}
Ctrunk8n_12 trunk8n vss {8f*cfac}
Ctrunk8n_23 trunk8n vss {8f*cfac}
Ctrunk8n_w trunk8n vss {cwire}

* lane outputs of phases 2 to 8, left without their buffers
Ropen_l0p2p l0p2p vss 1e9
Ropen_l0p2n l0p2n vss 1e9
Ropen_l0p3p l0p3p vss 1e9
Ropen_l0p3n l0p3n vss 1e9
Ropen_l0p4p l0p4p vss 1e9
Ropen_l0p4n l0p4n vss 1e9
Ropen_l0p5p l0p5p vss 1e9
Ropen_l0p5n l0p5n vss 1e9
Ropen_l0p6p l0p6p vss 1e9
Ropen_l0p6n l0p6n vss 1e9
Ropen_l0p7p l0p7p vss 1e9
Ropen_l0p7n l0p7n vss 1e9
Ropen_l0p8p l0p8p vss 1e9
Ropen_l0p8n l0p8n vss 1e9
Ropen_l1p2p l1p2p vss 1e9
Ropen_l1p2n l1p2n vss 1e9
Ropen_l1p3p l1p3p vss 1e9
Ropen_l1p3n l1p3n vss 1e9
Ropen_l1p4p l1p4p vss 1e9
Ropen_l1p4n l1p4n vss 1e9
Ropen_l1p5p l1p5p vss 1e9
Ropen_l1p5n l1p5n vss 1e9
Ropen_l1p6p l1p6p vss 1e9
Ropen_l1p6n l1p6n vss 1e9
Ropen_l1p7p l1p7p vss 1e9
Ropen_l1p7n l1p7n vss 1e9
Ropen_l1p8p l1p8p vss 1e9
Ropen_l1p8n l1p8n vss 1e9
Ropen_l2p2p l2p2p vss 1e9
Ropen_l2p2n l2p2n vss 1e9
Ropen_l2p3p l2p3p vss 1e9
Ropen_l2p3n l2p3n vss 1e9
Ropen_l2p4p l2p4p vss 1e9
Ropen_l2p4n l2p4n vss 1e9
Ropen_l2p5p l2p5p vss 1e9
Ropen_l2p5n l2p5n vss 1e9
Ropen_l2p6p l2p6p vss 1e9
Ropen_l2p6n l2p6n vss 1e9
Ropen_l2p7p l2p7p vss 1e9
Ropen_l2p7n l2p7n vss 1e9
Ropen_l2p8p l2p8p vss 1e9
Ropen_l2p8n l2p8n vss 1e9
Ropen_l3p2p l3p2p vss 1e9
Ropen_l3p2n l3p2n vss 1e9
Ropen_l3p3p l3p3p vss 1e9
Ropen_l3p3n l3p3n vss 1e9
Ropen_l3p4p l3p4p vss 1e9
Ropen_l3p4n l3p4n vss 1e9
Ropen_l3p5p l3p5p vss 1e9
Ropen_l3p5n l3p5n vss 1e9
Ropen_l3p6p l3p6p vss 1e9
Ropen_l3p6n l3p6n vss 1e9
Ropen_l3p7p l3p7p vss 1e9
Ropen_l3p7n l3p7n vss 1e9
Ropen_l3p8p l3p8p vss 1e9
Ropen_l3p8n l3p8n vss 1e9
.ends dll_spine
