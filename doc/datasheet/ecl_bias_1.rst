..
   ===========================================================================
   ecl_bias_1.rst    datasheet of the row bias cell
   ===========================================================================

====================
ecl_bias_1 Datasheet
====================

ecl_bias_1 is placed at the start of every row and drives the row's Metal3
bias track by abutment. VCS sets every tail and follower source of the row
to V_R = 250 mV across its Rcs, and VREF sits at the middle of the L0 swing.
PD is a full-rail CMOS input that powers the row down. The cell is 100 sites
wide, 48.00 × 25.20 µm.

1. Pins
=======

The pins are listed below.

=====  =========  =======  ===============================================
Pin    Direction  Layer    Function
=====  =========  =======  ===============================================
PD     input      Metal2   power-down, asserted at VCC (track 58)
VCS    output     Metal3   current-source bias, on the bias track
VREF   output     Metal3   reference level VCC − Vs / 2, on the bias track
VCC    power      Metal1   top rail
VEE    ground     Metal1   bottom rail
=====  =========  =======  ===============================================

2. Circuit
==========

The cell is built from the blocks below. All HBTs are npn13G2, all
resistors rppd, and the MOS devices are thick-oxide.

=========================  ==================================================
Block                      Devices and role
=========================  ==================================================
Bandgap core               q1 (Nx = 1) and q2 (Nx = 8) with r1 and r2, a
                           Brokaw cell whose PMOS mirror m1, m2 feeds q3
Bandgap follower           q3 drives the bases (vb, about 1.04 V) and the
                           r4, r5 divider that gives the 250 mV reference
Replica amplifier          PMOS pair m6, m7 with NMOS mirror m8, m9, second
                           stage m10 and m11, Miller capacitor cc (cmim)
VCS driver and replica     follower qf drives VCS; qr, diode-connected with
                           2 · Rcs in its emitter, is held at V_R by the loop
VREF replica               qv at It / 2 with the load rv (Rc) in its
                           collector and rd to keep its Vce below 1.40 V
Start-up                   ms, a long PMOS that lifts the core while PD is
                           deasserted
Power-down                 two inverters give pdb and pdp; mc clamps VCS to
                           VEE, my, mb and mg switch off the amplifier, the
                           follower and the PMOS mirror
=========================  ==================================================

The replica runs at the tails' current density, 0.3 mA per emitter, so its
Vbe cancels that of every source in the row and V_R follows the bandgap
through the resistor ratio r5 / (r4 + r5). The loop needs the Miller
capacitor. In a schematic simulation without it, VCS oscillated by 0.9 V
peak to peak at the cold corner.

VCS must not be decoupled. The replica loop is compensated for the row's own
load, and a capacitor on VCS makes it oscillate.

3. Figures
==========

The figures below are from the bias_cycle bench on the extracted netlists of
ecl_bias_1 and one ecl_buf_1. The tt, ss and cold columns come from
``signoff sim signoff/ecl.toml bias_cycle`` at tt, ss and ss with
``--at temp=0``, and the hot column from
``signoff sim signoff/ecl_corners.toml bias_cycle --corner hot``, all run on
2026-12-20 on the commit that added this cell. The rows of both
configurations judge the same figures in ``signoff run``.

==============================================  ========  ========  ========  ========  ===========
Figure                                          tt        ss        cold      hot       Limit
==============================================  ========  ========  ========  ========  ===========
V_R error across the Rcs of ecl_buf_1 (%)       +0.29     +0.61     +0.50     +0.05     ± 3
VREF less the middle of the swing (mV)          −1.03     +1.47     −0.19     −0.69     ± 5
Start-up after PD release, VCS within 1 % (ns)  123       148       152       94        1000 cold
Standby current, ecl_bias_1 (nA)                0.25      1.57      0.23      2.79      1000
Standby current, ecl_buf_1 (nA)                 0.20      0.55      0.20      0.50      50
VCS clamp to VEE with PD asserted (kΩ)          1.79      2.85      1.79      2.24      10
Largest Vce, settled (V)                        1.227     1.090     1.216     1.355     1.40
Largest Vce, powered down (V)                   2.500     2.375     2.375     2.625     3.80
Release, time above 1.40 V with current (ns)    52        59        68        34        100 hot
Supply current, powered (mA)                    0.820     0.800     0.740     0.956
VCS (V)                                         1.076     0.996     1.107     0.977
Bandgap at the bases, vb (V)                    1.042     1.051     1.048     1.037
==============================================  ========  ========  ========  ========  ===========

The clamp is read with 10 µA pushed into VCS while PD is asserted.

Every node of the cell lies between the rails, so no terminal pair of a
thick-oxide device sees more than the 2.625 V of the hot corner. That is
inside the 3.0 V that the kit's model cards give for VGS, VGD and VDS. The
same cards give 1.6 V for VDB and VSB, which the power-down inverters and
switches exceed whenever their drain sits at the far rail from their bulk,
as in any CMOS stage across the supply. This is not benched, and it stands
in signoff/pending (jeml:spec:mos_junction) until the devices' junction
rating is settled.
The standby currents are read 1.9 µs after the supply is up. At tt they are
still falling, so they are upper bounds there. bench/standby_check.tcl runs
the same case in a deck of its own, with only the kit's model files, and the
own tests hold it within 10 % of signoff's figures at tt and hot.

The rated row load of section 7.1 of the specification has not been benched
yet (jeml:spec:bias_row_load in signoff/pending).
