* ------------------------------------------------------------------
* laser.sp  VCSEL and monitor photodiode bench model
* ------------------------------------------------------------------
* LI carries the junction current and PD the monitor photocurrent,
* both as voltages at 1 V per A. gain scales the photodiode
* responsivity, which threshold searches sweep.

.subckt laser VDDL OUT MON LI PD gain=1

* series resistance and junction
Rseries   VDDL     anode     40
Cjunction anode    OUT       0.4p
Vsense    anode    junction  0

* The exponent is capped and continued linearly far above any
* operating point, to keep Newton steps from overflowing.
Bjunction junction OUT I = 1m * exp(min((V(junction,OUT) - 1.5) / 52m, 12))
+                          * (1 + max((V(junction,OUT) - 1.5) / 52m - 12, 0))

* light, knee smoothed over about 20 uA
Bcurrent  LI       0   V = i(Vsense)
Blight    light    0   V = 0.3 * 5u * (V(LI) - 1m > 150u ? (V(LI) - 1m) / 5u : ln(1 + exp((V(LI) - 1m) / 5u)))

* monitor photodiode, cathode on VDDL and anode on MON
Bphoto    PD       0   V = gain * 0.08 * V(light)
Gphoto    VDDL     MON PD 0 1
Cphoto    MON      VDDL  0.3p

.ends laser
