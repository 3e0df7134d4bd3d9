* ------------------------------------------------------------------
* stopped_clock.sp  strobe output with the bit clock stopped
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------
Vdd     vdd     0       {vdd}

.param tbit=803.86p

* ------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------
* Each clock stops after a count of pulses and rests low (l) or high
* (h). The data is held at one, so every strobe is held LATE. The counts
* put the last falling edge on the one that sets LATE (on), after the
* one that clears it (off), or on the one that sets EN in the next
* strobed bit (mid), which the levels at 10 ns show.
Vclklon   clklons   0  pulse(0 {vdd} {tbit/2} 60p 60p {tbit/2-60p} {tbit} 44)
Vclkloff  clkloffs  0  pulse(0 {vdd} {tbit/2} 60p 60p {tbit/2-60p} {tbit} 49)
Vclkhon   clkhons   0  pulse({vdd} 0 {tbit} 60p 60p {tbit/2-60p} {tbit} 44)
Vclkhoff  clkhoffs  0  pulse({vdd} 0 {tbit} 60p 60p {tbit/2-60p} {tbit} 49)
Vclkhmid  clkhmids  0  pulse({vdd} 0 {tbit} 60p 60p {tbit/2-60p} {tbit} 51)
Rclklon   clklons   clklon   100
Rclkloff  clkloffs  clkloff  100
Rclkhon   clkhons   clkhon   100
Rclkhoff  clkhoffs  clkhoff  100
Rclkhmid  clkhmids  clkhmid  100

* ------------------------------------------------------------------
* Data, arm and reset
* ------------------------------------------------------------------
Vtxd    txds    0       {vdd}
Rtxd    txds    txd     100
Vtxn    txns    0       0
Rtxn    txns    txn     100
Varm    arms    0       {vdd}
Rarm    arms    arm     100
Vrst    rsts    0       pwl(0 0 1.45n 0 1.55n {vdd})
Rrst    rsts    rst_n   100

* ------------------------------------------------------------------
* Strobe generators, each with the top level's loads
* ------------------------------------------------------------------
.subckt stopped_clock_strobe CLK TXD TXN ARM RST_N TRACK VDD VSS
Xstrobe  CLK TXD TXN ARM RST_N TRACK WCLK FIRED VDD VSS strobe_gen
Xlatch   VX VR TRACK DEC VDD VSS mon_latch
Ctrack   TRACK  VSS  10f
Cwclk    WCLK   VSS  15f
Cfired   FIRED  VSS  15f
Cdec     DEC    VSS  5f
Vin      VIN    VSS  {vdd-0.6}
Rx       VIN    VX   2k
Rr       VIN    VR   2k
.ends stopped_clock_strobe

Xlon   clklon  txd txn arm rst_n tracklon vdd 0 stopped_clock_strobe
Xloff  clkloff txd txn arm rst_n trackloff vdd 0 stopped_clock_strobe
Xhon   clkhon  txd txn arm rst_n trackhon vdd 0 stopped_clock_strobe
Xhoff  clkhoff txd txn arm rst_n trackhoff vdd 0 stopped_clock_strobe
Xhmid  clkhmid txd txn arm rst_n trackhmid vdd 0 stopped_clock_strobe

.tran 20p 21u 0 2n

.control
set num_threads=1
save v(tracklon) v(trackloff) v(trackhon) v(trackhoff) v(trackhmid)
run

* Levels 10 ns, 1 us and 20 us after the last edge of the longest
* clock, which is late enough for every instance.
let tstop = 52 * 803.86p
let t1 = tstop + 10n
let t2 = tstop + 1u
let t3 = tstop + 20u
set at1 = $&t1
set at2 = $&t2
set at3 = $&t3
foreach case lon loff hon hoff hmid
  let level_10ns = -9
  let level_1us  = -9
  let level_20us = -9
  meas tran level_10ns find v(track$case) at=$at1
  meas tran level_1us  find v(track$case) at=$at2
  meas tran level_20us find v(track$case) at=$at3
  if level_10ns lt -1 | level_1us lt -1 | level_20us lt -1
    echo "stopped_clock: a level of $case was not found"
    quit 1
  end
  echo "track_{$case}_10ns_v = $&level_10ns"
  echo "track_{$case}_1us_v = $&level_1us"
  echo "track_{$case}_20us_v = $&level_20us"
end
.endc
.end
