.. ----------------------------------------------------------------------------
.. cmfb_layout.rst : layout notes of the switched-capacitor CMFB
.. ----------------------------------------------------------------------------

==================
CMFB layout
==================

1 Arrangement
=============

The cell is 60.7 um wide and 19.5 um high (1183 um2). It is drawn as two
halves that are mirror images about a vertical centre line, the P side
(OUTP, AP, BP) on the left and the N side on the right.

The upper part is one row of six MIM units of 7 x 7 um, placed as dummy,
CR1, CS1, CS2, CR2, dummy. The units of the N side are flipped, so that the
bottom-plate contact of every unit faces the centre. CS1 and CS2 sit on
either side of the centre line and share one metal3 bottom plate, which is
CMC. CMC leaves that plate by a single metal3 drop on the centre line and
reaches the two CMC switches 1 um to either side of it. The dummy units at
the ends have both plates tied to VSSA, so LVS drops them as shorted devices.
The units are 1.5 um apart, because capm.11 keeps metal3 of another net
1.34 um from every MIM edge.

The switches sit below the MIM row as eight transmission-gate columns on a
1.6 um pitch, four on each side, in the order BP-CMC, AP-OUTP, BP-VBCM and
AP-VCM from the centre outwards (the N side mirrored). Each column holds its
nMOS above its pMOS, and two metal1 straps join their sources and drains.
From the bottom, the cell contains the VDDA n-tap rail, the CM1B and CM2B
buses, the pMOS row in one n-well, six metal2 tracks, the nMOS row, the CM2
and CM1 buses and the VSSA substrate-tap rail. The tracks carry, from the
pMOS row up, VCM, VBCM, OUTP/OUTN, AP/AN, BP/BN and CMC. Top plates come
down on metal4 and change to metal3 1.4 um below the MIM row, and bottom
plates come down on metal3, each to its own track.

2 Pins
======

Every pin is a label on metal in the top cell, as listed in the following
table. Pins on a full-width rail, bus or track are labelled at its left end.

============ ======= ==============================================
Pin          Layer   Place
============ ======= ==============================================
VDDA         metal1  bottom rail, n-well tap
VSSA         metal1  rail below the MIM row, substrate tap
OUTP, OUTN   metal4  top-plate drop below CS1 and CS2
VCM, VBCM    metal2  full-width tracks between the device rows
CMC          metal3  drop on the centre line
CM1, CM2     metal2  full-width buses above the nMOS row
CM1B, CM2B   metal2  full-width buses below the pMOS row
============ ======= ==============================================

3 Results
=========

The cell has no DRC marker in the KLayout deck of the PDK or in the full
rules of Magic, and LVS matches 20 devices and 11 ports. The extraction
(capacitance only) adds 123 fF of wiring, and every net of the P side has
exactly the capacitance of its N-side twin. CMC carries 17.3 fF, of which
5.0 fF goes to each of OUTP and OUTN (fringe of the top plates over the
shared plate, in parallel with the 100 fF sense units), 4.5 fF to VSSA and
0.5 fF to CM1 and CM2 together.

The phase margin of the common-mode loop is measured by the cm_loop
testbench. It holds the stage of ota_loop (OTA, caparray, both pairsw cells,
otareset) in the hold of cycle 0, the amplify of cycles 1 and 6 and the
reset of cycle 7, breaks the loop at CMC, and reports the lowest margin over
these four configurations with the CMFB frozen in CM2 and in CM1. The
margins are given in the following table, on the extracted cell and on the
schematic. On the schematic, cm_loop gives exactly the cm_pm figures of
ota_loop.

========= ====== ============== ============== ==============
Corner    Mode   Extracted      Schematic      ota_loop
========= ====== ============== ============== ==============
tt        fast   84.71 deg      84.49 deg      84.49 deg
tt        slow   81.17 deg      80.90 deg      80.90 deg
ss_cold   fast   77.11 deg      76.95 deg      76.95 deg
ss_cold   slow   76.66 deg      76.54 deg      76.54 deg
ff_hot    fast   84.64 deg      84.41 deg      84.41 deg
ff_hot    slow   81.32 deg      81.06 deg      81.06 deg
========= ====== ============== ============== ==============

The limit is 60 deg. One run of cm_loop at one corner and one mode takes
about 16 s of CPU.

cm_loop now loads the OTA outputs with both comparators and the ladder as in
the core, takes IBIAS from the bias cell, and holds the strobe high in CM2
and low in CM1. The NMOS cascodes of the OTA were lengthened for the
slow-mode gain, and the sense capacitors CS1 and CS2 were made 6 x 6 um for
the common-mode settling (residue amplifier notes, section 10). The sense
units keep the outer edge and the bottom of their 7 x 7 um slots, so the
OUT drops still land on their top plates, and the metal3 plate that joins
their bottom plates on the centre line is widened to 3.5 um. The cell keeps
its outline and its area of 1183 um2. With these changes
`signoff run signoff/cmfb.toml` (extracted CMFB) gives the margins in the
following table, with zero DRC errors and an LVS match.

========= ============ ============
Corner    Fast         Slow
========= ============ ============
tt        87.52 deg    84.16 deg
ss_cold   74.39 deg    78.75 deg
ff_hot    87.73 deg    83.97 deg
========= ============ ============
