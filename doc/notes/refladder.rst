.. ----------------------------------------------------------------------------
.. refladder.rst : design notes of the threshold ladder
.. ----------------------------------------------------------------------------

=========================================
Threshold ladder
=========================================

1 Design
========

The refladder cell gives the comparator taps VTHP and VTHN. It holds two
ladders of four equal high-resistance poly units each, one from VREFP down to
VCM and one from VCM down to VREFN. VTHP is tapped one unit above VCM and VTHN
one unit below it, so

   VTHP = VCM + (VREFP - VCM) / 4 and VTHN = VCM - (VCM - VREFN) / 4.

Their difference is (VREFP - VREFN) / 4 = Vref/4 whatever VCM is, and their
common mode is VCM + ((VREFP + VREFN) / 2 - VCM) / 4. The tap common mode
thus follows VCM and departs from it by a quarter of the offset of the
references from VCM, which is zero at the nominal 1.2 V, 0.4 V and 0.8 V.
Each tap has a MIM capacitor to VSSA and a third one joins the taps.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VSSA
     - supply
     - substrate of the resistors and capacitors
   * - VREFP, VREFN
     - input
     - 1.2 V and 0.4 V references
   * - VCM
     - input
     - 0.8 V common mode, also the common mode of the OTA outputs
   * - VTHP, VTHN
     - output
     - 0.9 V and 0.7 V at nominal references

2 Sizing
========

The devices are sized as in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Reason
   * - ladder units
     - high-resistance poly 0.35, L 60
     - 100 mV each, 1.65 uA from VREFP at tt and 1.81 uA at ff_hot
   * - tap capacitors
     - MIM 12 x 12, three
     - about 0.3 pF each, so that the taps recover from a strobe within
       the 250 ns before the next one

Each tap now sees one unit to VCM and three units to its reference, about
45 kohm at tt in place of the 113 kohm of a single ladder from VREFP to
VREFN, so the kick of the strobes recovers faster. At nominal references no
current flows in or out of VCM. With VCM 50 mV from the middle of the
references, VCM carries the difference of the two ladder currents, about
0.4 uA.

3 Verification
==============

The comparator testbench feeds the ladder from VREFP, VREFN and VCM through
100 ohm and reads the taps and the current from VREFP before the first
strobe. Its figures are given in the following table (`signoff sim
signoff/aticyc.toml comparator --corner NAME --samples 0`, and
crossings/crossings.toml for the vcm crossing, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_vcm_high
   * - vthp_v
     - 0.89996
     - 0.89996
     - 0.89995
     - 0.93744
   * - vthn_v
     - 0.70004
     - 0.70004
     - 0.70005
     - 0.73752
   * - ladder_ua, from VREFP
     - 1.65
     - 1.54
     - 1.81
     - 1.35

At the vcm crossing the taps are still 200 mV apart, and their common mode of
837.5 mV is 12.5 mV below VCM, as the equations of section 1 give. The
effective thresholds inside the core are given in the comparator notes,
section 6.

4 Design failures
=================

The first ladder ran as one string of eight units from VREFP to VREFN, so the
tap common mode stayed at (VREFP + VREFN) / 2 while the OTA outputs follow
VCM through the CMFB. The comparator threshold moves by about 2 mV for each
millivolt between the two common modes (comparator notes, section 5), which
gave +97 mV and -78 mV of threshold shift with VCM at 0.75 V and 0.85 V at
ss_cold. Tapping both ladders from VCM cuts the common-mode difference at
these crossings from 50 mV to 12.5 mV. The residue is set by the references
and is zero when they are centred on VCM.
