Horvik SR latch alone, set and reset delay into 20 fF
* ------------------------------------------------------------------------------
* latch.sp : SB or RB falling after the common-mode dip, DOUT timed
* ------------------------------------------------------------------------------

* Both outputs dip to 0.55 VDD together as in the comparator's regeneration,
* then the winner falls to ground and the loser returns, with 2 ns edges
* through 1 kOhm. RB wins at 1 us to clear the latch, SB at 4 us and RB at 7 us.
.param dip = 0.55

Vsup VDD  0   {vdd}
Vsb  SBS  0   pwl(0 {vdd} 1u {vdd} 1.002u {dip*vdd} 1.004u {vdd}
+                 4u {vdd} 4.002u {dip*vdd} 4.004u 0     6u 0     6.002u {vdd}
+                 7u {vdd} 7.002u {dip*vdd} 7.004u {vdd})
Vrb  RBS  0   pwl(0 {vdd} 1u {vdd} 1.002u {dip*vdd} 1.004u 0     3u 0     3.002u {vdd}
+                 4u {vdd} 4.002u {dip*vdd} 4.004u {vdd}
+                 7u {vdd} 7.002u {dip*vdd} 7.004u 0     9u 0     9.002u {vdd})
Rsb  SBS  SB  1k
Rrb  RBS  RB  1k

Xlatch SB RB DOUT VDD 0 horvik_sr_latch
Cdout  DOUT 0 20f

.option noinit
.tran 0.05n 10u 0 2n

.control
set noaskquit
save v(SB) v(RB) v(DOUT) v(VDD)
run

meas tran vsupply find v(VDD) at=0.5u
let vmid  = vsupply / 2
let vtrip = 0.3 * vsupply

* set: SB low makes DOUT high
meas tran dout_clear find v(DOUT) at=3.9u
meas tran tset_in when v(SB)=vtrip fall=1 td=4u
meas tran tset_out when v(DOUT)=vmid rise=1 td=4u
meas tran dout_set find v(DOUT) at=6.9u

* reset: RB low makes DOUT low
meas tran treset_in when v(RB)=vtrip fall=1 td=7u
meas tran treset_out when v(DOUT)=vmid fall=1 td=7u
meas tran dout_reset find v(DOUT) at=9.9u

let set_ns   = (tset_out - tset_in) * 1e9
let reset_ns = (treset_out - treset_in) * 1e9
if dout_clear > vmid
  let set_ns = 1e3
end
if dout_set < vmid
  let set_ns = 1e3
end
if dout_reset > vmid
  let reset_ns = 1e3
end
let delay_ns = set_ns
if reset_ns > delay_ns
  let delay_ns = reset_ns
end
echo "set_ns = $&set_ns"
echo "reset_ns = $&reset_ns"
echo "delay_ns = $&delay_ns"
.endc

.end
