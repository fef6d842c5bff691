IIP3 at fast process, cold and low supply
=========================================

The gain stage's footer was once narrowed to twelve times the replica's
footer, with a 14 µm beta resistor, to hold the transistor IIP3 at ff with
bcs passives, 1.14 V, -40 C. That repair cost S21 where fast transistors
meet wcs passives, hot, and it was taken out again (design note *Passives
against transistors*). This note keeps the fault, the attempts and the
repair as they were.

Cause
-----

With the footer at fourteen times footerA (560 µm) and a 15 µm beta
resistor, the transistor two-tone IIP3 at ff with bcs passives, 1.14 V and
-40 C was -12.08 dBm, below the specification's -12 dBm. The crossings
configuration did not hold that crossing and ``make two-tone-crossings``
ran only ff at 1.32 V, -40 C and tt at 1.2 V, -40 C, so nothing ran there.
Once the crossing was added, the model bench (``signoff sim`` on that
commit) read -12.23 dBm there. The transistor figure is from the bench of
``make two-tone-crossings`` run on that commit's extraction.

The figures in this section are operating points and .ac runs of the
schematic, and the shortened two-tone run below on the extracted core, all
from ``signoff sim`` run folders of commit c28698c on 2026-12-25. The loop
holds the common device's gm only to within about 3 dB over the corners
(24.5 mS at ss, wcs, 1.14 V, 105 C and 34.8 mS at ff, bcs, 1.14 V, -40 C), because the beta resistor follows its passives'
corner and the constant offset current takes a part of the bias that does
not track gm. The footer's channel degenerates the stage by the room that
the trip point leaves above the common device's VGS. At 1.14 V that room is
about 40 mV at ff, so the footer sits deep in triode (about 15 ohm) and the
stage keeps its full gm, while at 1.32 V it has about 85 mV and degenerates
the stage by about 48 ohm. The gain up to the gain stage's output is
therefore highest at ff, 1.14 V, -40 C, and the gain stage makes most of
the third-order product there. In the shortened run described below, its
output carried products 39.3 dB below the tones at -30 dBm a tone, against
57.4 dB at its gate.

Attempts
--------

Each attempt changed the gain stage or the buffer in the netlist of a
``signoff sim`` run of the sparam bench, on the schematic (the first four)
or on the drawn core's extraction (the last two), on 2026-12-25. Its IIP3
is from one shortened two-tone run at -30 dBm a tone (tones at 3.95 and
4.05 GHz, EN held high from the operating point, read from 10 to 30 ns).
That run read -12.00 dBm on the extracted core before the fix, where the
bench of ``make two-tone-crossings`` reads -12.08 dBm. Neither script is
kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - S21, least over the band, at ss, wcs, 1.14 V, 105 C
     - IIP3 at ff, bcs, 1.14 V, -40 C
     - Result
   * - Before, schematic
     - 12.75 dB
     - -12.85 dBm
     -
   * - A fixed 5 ohm rppd in series with the footer
     - 11.15 dB
     - -11.56 dBm
     - the whole gain falls with it
   * - Buffer sink of 48 units against 40
     - 12.90 dB
     - -12.70 dBm
     - 0.8 mA more at tt for 0.15 dB, because the follower adds little
       of the product
   * - A smaller offset current (16.5 µm source) with a 12 µm beta
       resistor
     - 12.47 dB
     - -12.78 dBm
     - the spread widens
   * - footerB four times footerA, so that the loop holds the degenerated
       replica
     - 13.00 dB
     - -13.41 dBm
     - the spread widens
   * - Before, extracted
     - 10.33 dB
     - -12.00 dBm
     -
   * - Footer 460 µm, beta resistor 14 µm
     - 10.15 dB
     - -11.53 dBm
     - noise figure at tt 4.21 dB against 4.10 dB, which worsens the
       listed stretch miss by more than 0.1 dB, so it was left out
   * - Footer 481.6 µm, beta resistor 14 µm
     - 10.26 dB
     - -11.70 dBm with a 480 µm footer
     - kept, -11.77 dBm from ``make two-tone-crossings``

Fix, later taken out
--------------------

The footer had 112 fingers of 4.3 µm (481.6 µm), twelve times footerA, and
the beta resistor was 1 µm shorter. That moved the added degeneration to
fast process and high supply, and it read -11.77 dBm at this crossing
(``make two-tone-crossings`` on commit 557cb42). It also cut S21 at ff with
wcs passives, 1.14 V, 105 C to 9.85 dB, so the 560 µm footer and the 15 µm
beta resistor are back, and this crossing's transistor IIP3 is listed in
``signoff/pending`` again.

The model at this crossing
--------------------------

With the narrower footer, from ``make crossings`` and ``make two-tone-crossings`` on commit 557cb42,
the behavioural model reads -12.05 dBm here, below the specification's
-12 dBm and 0.28 dB below the transistors, while at ff, 1.32 V, -40 C it
reads 0.97 dB above them. Of its three stages it takes the follower's
cubic term, from a DC sweep, for the largest contributor here. On the
transistors the gain stage makes most of the product: in the shortened run
with the 480 µm footer its output carried products 39.7 dB below the tones,
and the port 36.6 dB. The model's crossing row therefore stays open in
``signoff/pending`` until the model's IIP3 fit is revised.
