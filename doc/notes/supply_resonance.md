# Supply resonance of the package and the decoupling

With the cascode gates filtered, the common-mode K still dipped to 0.66 near 1.6 GHz. The 1 nH
package inductance and the 9.6 pF of bare decoupling form a resonator of about 10 ohm
characteristic impedance that only the 0.2 ohm package resistance damped. The outputs reach it
through the load coil's centre tap.

The fix puts half of the decoupling behind a small rppd (w = 4 um, l = 0.4 um) to vss, which damps
the resonance and leaves the high-frequency decoupling in place. The least common-mode K at tt is
now above 2 (sparam bench, schematic).
