Bias reference pin left floating
================================

The first whole-chain operating point at tt did not converge, and ngspice
reported a singular matrix at node ``iref``. The bias block joined its IREF
pin to the reference diode through a ``cparasitic`` wire load, which is a
capacitor, so the 100 µA bench reference had no DC path into the diode.

The pin is now joined to the diode through a short rppd route
(``XrefPin``, about 35 ohm), and the wire load goes from the pin to VSS.

The same run showed that the reference diode (w=4u l=0.5u) was not a unit of
the buffer's current sink (40 units of w=5u l=1u), so the sink would not
have copied 40 times IREF. The diode is now one sink unit, and the VCAS
branch's reference device is half a unit (w=2.5u l=1u).

Found by the ``tone`` bench at tt through ``signoff sim`` and an operating
point of the whole amplifier on the test board, schematic.
