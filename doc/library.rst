slicetile library
================

slicetile draws each primitive from one Python description for either kit. A kit is a TOML file under
``slicetile/kits/`` and a small class that writes the kit's device cards. The file holds the GDS layer map,
the rule values that the generators use, each with the name of its rule in a comment, the 5 nm grid, the
device names, the routing metals with their cuts, the LEF layer names and the MIM stack. An unknown kit
name fails with the list of the known kits.

Kits
----

The generators name their layers by role, and the roles carry the names of the first kit, sky130. The
ihp-sg13g2 file maps each role to a layer of that kit:

.. list-table::
   :header-rows: 1

   * - role
     - sky130
     - ihp-sg13g2
   * - ``diff``, ``tap``
     - diff, tap
     - Activ (a tap is Activ with or without pSD)
   * - ``poly``
     - poly
     - GatPoly
   * - ``licon``
     - licon
     - Cont
   * - ``li``
     - li1
     - Metal1
   * - ``mcon``, ``met1``
     - mcon, met1
     - Via1, Metal2
   * - ``via``, ``met2``
     - via, met2
     - Via2, Metal3
   * - ``via2``, ``met3``
     - via2, met3
     - Via3, Metal4
   * - ``via3``, ``met4``
     - via3, met4
     - Via4, Metal5
   * - ``via4``, ``met5``
     - none
     - TopVia1, TopMetal1
   * - MIM, bottom and top
     - capm between met3 and met4
     - MIM between Metal5 and TopMetal1, top through Vmim
   * - ``nsdm``, ``npc``, ``lvtn``
     - nsdm, npc, lvtn
     - none: N+ is derived by the kit, and there is no low-threshold PMOS

A role that a kit lacks is listed in the file's ``[absent]`` section, and a shape on it is not drawn. So a
device's pins on the role ``met2`` lie on Metal3 on ihp-sg13g2, one metal higher than on sky130, and
everything built above keeps its topology. Values that differ between kits, such as a Via1 wider than a
Cont, a 1.64 um TopMetal1 or the wider spacing of a via array of more than three by three, come from the
rule values, so the primitives hold no kit names. What a file cannot express stays in code: the SwitchCap
takes ``pmos_lvt`` where the kit has it, and the resistor's marker layers are listed in the kit file's
``[resistor]`` section.

.. list-table::
   :header-rows: 1

   * - device kind
     - sky130
     - ihp-sg13g2
   * - ``nmos``, ``pmos``
     - ``sky130_fd_pr__nfet_01v8``, ``__pfet_01v8``
     - ``sg13_lv_nmos``, ``sg13_lv_pmos``
   * - ``pmos_lvt``
     - ``sky130_fd_pr__pfet_01v8_lvt``
     - none
   * - ``mim``
     - ``sky130_fd_pr__cap_mim_m3_1``, 2 fF/um²
     - ``cap_cmim``, 1.5 fF/um² and 0.04 fF/um of edge
   * - resistor
     - ``res_xhigh_po_0p35``, 0.35 um wide
     - ``rhigh``, 0.5 um wide or more
   * - card
     - lengths in um
     - lengths in m (``w=1u``)

The rule values of the ihp-sg13g2 file are compared in pytest with the values of the kit's KLayout deck
for the rule each one names (``tests/test_kit_ihp.py``).

That deck does not report the wider space beside wide metal (M1.e and M1.f, and Mn.e and Mn.f on Metal2 to
Metal5). It checks each as the separation between the metal and its own wide part, and KLayout's default
shielding lets the wide line's copy in the metal hide its neighbours. ``make`` and ``make test`` therefore
run our own check of these rules, ``python3 -m slicetile.widespace``, on every ihp-sg13g2 layout, with the
values of the deck. The memory bank's spine columns are 0.4 um wide on sky130 but 0.39 um on ihp-sg13g2
(``met3_wide_width``), so that they keep the plain 0.21 um space there.

Primitives
----------

``Mos`` (kinds, w, l, fingers, multiplier, dummies), ``GuardRing`` (p or n around a box), ``MimCap`` (w and
l, or a capacitance), ``PolyRes`` (a length, or a resistance, and on ihp-sg13g2 a width), ``SwitchCap`` (a
PMOS switch with a half-size dummy beside its capacitor), and ``Via``, ``Strap`` and ``Route`` write GDS,
SPICE and LEF on both kits. A parameter past a rule fails with a ``RuleError`` that names the rule. The
mirror, differential pair and common-centroid array are not built yet.

Size sweep
----------

The trial cells put several sizes of each primitive into one cell, each device in a guard ring and on
nets of its own, and each kit's sign-off configuration lists them. ``tests/cases/try_primitives_a.py`` and
``try_primitives_b.py`` build them into ``build/try_a/<kit>/`` and ``build/try_b/<kit>/``.

.. list-table::
   :header-rows: 1

   * - cell
     - sky130
     - ihp-sg13g2
   * - ``try_a_nmos_sizes``, ``try_a_pmos_sizes``
     - 0.42/0.15 (minimum), 1/4, 0.5/0.15 x 16 with 2 dummies, 5/0.5 x 10, 1/0.15 x 3 x 2 with a dummy,
       and 2/1 x 2 (NMOS) or 0.42/1 x 4 with a dummy (PMOS)
     - 0.15/0.13 (minimum), 1/4, 0.5/0.13 x 16 with 2 dummies, 5/0.5 x 10, 0.2/0.13 x 4 with a dummy,
       1/0.13 x 3 x 2 with a dummy, 2/1 x 2
   * - ``try_a_pmos_lvt_sizes``
     - the same six sizes at l of 0.35 um or more
     - none
   * - ``try_a_wiring``
     - a via stack, a strap and a bent route on each metal pair, a stack through every metal, a wide via
       and wide rings of both kinds
     - the same, up to TopMetal1
   * - ``try_mim_200f``, ``try_mim_10x4``, ``try_mim_sweep``
     - 200 fF, 10 x 4 um, the smallest plate (2 x 2 um), 1 pF, 50 fF, 30 x 2 and 2 x 20 um
     - 200 fF, 10 x 4 um, the smallest plate (1.14 x 1.145 um), 1 pF, 50 fF, 40 x 1.2 and 1.145 x 30 um
   * - ``try_res_20k``, ``try_res_sweep``
     - 20 kOhm, the shortest body (0.51 um) and 2, 5, 20 and 50 um
     - 20 kOhm, the shortest body (0.96 um) at 0.5 and 2 um wide, and 10 to 50 um at 0.5 to 3 um
   * - ``try_switch_cap``, ``try_switch_cap_sweep``
     - six switch and capacitor sizes from 20 fF to 1 pF, with and without the dummy
     - the same

Every trial cell passes drc, lvs, pex and lef on its kit (``signoff run`` on each configuration in the CI
run on commit 4a35ef2), and on ihp-sg13g2 the wide-metal check too (``make test`` in the CI run on commit
4e6d839).
On sky130 the shortest resistor body is 0.51 um, although the kit's PCell allows 0.5 um, because Magic's
full rules refuse a 0.5 um body (P+poly.1a) and pass 0.51 um.
