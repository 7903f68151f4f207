* pseudo_r_stack: the stack's gate pseudo-resistor (stack_pr in spice/stack.spice) at
* ---------------------------------------------------------------------------------------
* pseudo_r_stack.sp  the stack's gate pseudo-resistor at 0, 27 and 70 C
* ---------------------------------------------------------------------------------------
* Corner: change the .lib section (the temperature is swept here).
.lib corners.lib tt
.include ../../spice/stack.spice

Vdd vdd 0 {vdd}
* part 1: R with +-10 mV across it at the pair 3 PMOS gate level (0.35 V) and the pair 1
* NMOS gate level (VDD - 0.15 V); the corner it makes on a gate node (135 pF Cin + ~19 pF
* of the gate) is printed against the budget, <= 0.02 Hz at 27 C and <= 0.1 Hz at 70 C
Vlo alo 0 0.35
Vdlo blo alo 0.01
Xplo alo blo stack_pr
Vhi ahi 0 {vdd-0.15}
Vdhi bhi ahi 0.01
Xphi ahi bhi stack_pr

* part 2: gate nodes held by the pseudo-resistor only, with an off fast-settle switch
* beside it as in the stack; the gate's DC offset from its level is the switch's junction
* leakage times R
* NMOS switch at the 0.35 V level (gate FS = VSS), PMOS switch at VDD - 0.15 (gate FSB = VDD,
* well at the level)
Vl3 l3 0 0.35
Xpg3 l3 g3 stack_pr
XF3 g3 0 l3 0 sg13_hv_nmos w=1u l=1u
Cg3 g3 0 154p
Vl1 l1 0 {vdd-0.15}
Xpg1 l1 g1 stack_pr
XF1 g1 vdd l1 l1 sg13_hv_pmos w=1u l=1u
Cg1 g1 0 154p

.control
set num_threads=1
foreach t 0 27 70
  option temp=$t
  alter Vdlo dc=0.01
  alter Vdhi dc=0.01
  op
  let ip_lo = abs(i(Vdlo))
  let ip_hi = abs(i(Vdhi))
  let off3 = 1000*(v(g3) - v(l3))
  let off1 = 1000*(v(g1) - v(l1))
  set p1 = $curplot
  alter Vdlo dc=-0.01
  alter Vdhi dc=-0.01
  op
  let in_lo = abs(i(Vdlo))
  let in_hi = abs(i(Vdhi))
  let r_lo = 0.02/({$p1}.ip_lo + in_lo)
  let r_hi = 0.02/({$p1}.ip_hi + in_hi)
  let r_min = r_lo
  if r_hi < r_lo
    let r_min = r_hi
  end
  let fc = 1/(2*pi*r_min*154e-12)
  let off3 = {$p1}.off3
  let off1 = {$p1}.off1
  echo "t=$t C: r_035v_ohm = $&r_lo  r_vddm015_ohm = $&r_hi  fc_hz = $&fc"
  echo "t=$t C: gate_offset_nmos_switch_mv = $&off3  gate_offset_pmos_switch_mv = $&off1"
end
.endc
.end
