* dll_dac block bench: vbn against the supply at 100 MHz at every code, and the base current over vdd and temperature

.param code=0

* one rail, with the ripple as the AC input
vdd vdd 0 dc {vdd} ac 1

* codes and enable as dll_analog drives them, through kit inverters on the same rail
vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
xcb0 0 vdd c0 cb0 INVx1_ASAP7_75t_L
xcd0 0 vdd cb0 cd0 INVx2_ASAP7_75t_L
xcb1 0 vdd c1 cb1 INVx1_ASAP7_75t_L
xcd1 0 vdd cb1 cd1 INVx2_ASAP7_75t_L
xcb2 0 vdd c2 cb2 INVx1_ASAP7_75t_L
xcd2 0 vdd cb2 cd2 INVx2_ASAP7_75t_L
xcb3 0 vdd c3 cb3 INVx1_ASAP7_75t_L
xcd3 0 vdd cb3 cd3 INVx2_ASAP7_75t_L
xcb4 0 vdd c4 cb4 INVx1_ASAP7_75t_L
xcd4 0 vdd cb4 cd4 INVx2_ASAP7_75t_L
xen 0 vdd 0 en INVx1_ASAP7_75t_L
Cw_cb0 cb0 0 {cwire}
Cw_cd0 cd0 0 {cwire}
Cw_cb1 cb1 0 {cwire}
Cw_cd1 cd1 0 {cwire}
Cw_cb2 cb2 0 {cwire}
Cw_cd2 cd2 0 {cwire}
Cw_cb3 cb3 0 {cwire}
Cw_cd3 cd3 0 {cwire}
Cw_cb4 cb4 0 {cwire}
Cw_cd4 cd4 0 {cwire}

* the chip bias pin
iiref iref 0 20u

xdac iref cd0 cd1 cd2 cd3 cd4 en vbn vdd 0 dll_dac
Cw_vbn vbn 0 {cwire}

* vbn's load: the tails of the line's ten stages and of the replica branch's three, each stage
* held in one state on the regulator's 0.60 V
vvreg vreg 0 0.6
xtail0 vreg 0 outp0 outn0 vbn vreg 0 dll_stage
xtail1 vreg 0 outp1 outn1 vbn vreg 0 dll_stage
xtail2 vreg 0 outp2 outn2 vbn vreg 0 dll_stage
xtail3 vreg 0 outp3 outn3 vbn vreg 0 dll_stage
xtail4 vreg 0 outp4 outn4 vbn vreg 0 dll_stage
xtail5 vreg 0 outp5 outn5 vbn vreg 0 dll_stage
xtail6 vreg 0 outp6 outn6 vbn vreg 0 dll_stage
xtail7 vreg 0 outp7 outn7 vbn vreg 0 dll_stage
xtail8 vreg 0 outp8 outn8 vbn vreg 0 dll_stage
xtail9 vreg 0 outp9 outn9 vbn vreg 0 dll_stage
xtail10 vreg 0 outp10 outn10 vbn vreg 0 dll_stage
xtail11 vreg 0 outp11 outn11 vbn vreg 0 dll_stage
xtail12 vreg 0 outp12 outn12 vbn vreg 0 dll_stage
* Without a hint the operating point at ff failed at code 15, so each held state is given.
.nodeset v(outp0)=0.6 v(outn0)=0 v(outp1)=0.6 v(outn1)=0 v(outp2)=0.6 v(outn2)=0 v(outp3)=0.6 v(outn3)=0 v(outp4)=0.6 v(outn4)=0 v(outp5)=0.6 v(outn5)=0 v(outp6)=0.6 v(outn6)=0 v(outp7)=0.6 v(outn7)=0 v(outp8)=0.6 v(outn8)=0 v(outp9)=0.6 v(outn9)=0 v(outp10)=0.6 v(outn10)=0 v(outp11)=0.6 v(outn11)=0 v(outp12)=0.6 v(outn12)=0

.control
set num_threads=1
* vbn over vdd at 100 MHz at every code
let code = 0
let worst = 0
let worst_code = 0
while code < 32
  alterparam code = $&code
  reset
  ac lin 1 100meg 100meg
  let ratio = abs(v(vbn))
  echo vbn_vdd_$&code = $&ratio
  if ratio > worst
    let worst = ratio
    let worst_code = code
  end
  destroy all
  let code = code + 1
end
echo vbn_vdd_max = $&worst
echo vbn_vdd_max_code = $&worst_code

* Base current at code 0 over the supply and temperature at this process. Every branch is
* off there, so the summing diode carries the base and the off branches' leakage alone.
* option temp is refused in a script, so temperature is a DC sweep.
alterparam code = 0
reset
save @n.xdac.ndio[ids]
foreach mv 665 700 735
  let level = $mv/1000
  alter vdd dc = $&level
  dc temp -40 125 165
  let base = @n.xdac.ndio[ids]*1e6
  let cold = base[0]
  let hot = base[1]
  echo base_ua_m40c_{$mv}mv = $&cold
  echo base_ua_125c_{$mv}mv = $&hot
  destroy all
  dc temp 25 25 1
  let room = @n.xdac.ndio[ids]*1e6
  echo base_ua_25c_{$mv}mv = $&room
  destroy all
end
rusage time
.endc
.end
