Ring layout
===========

The vco is the one block of Allstow that is drawn. Its ring, band capacitors and replica bias set the range, the gain and most of the jitter, and a drawn ring runs well below its bare schematic, so every bench of the models configuration simulates Magic's extraction of this layout in place of the vco's schematic.

.. image:: img/ring_layout.png

Building and checking
---------------------

``make ring-layout`` runs ``layout/vco.tcl`` in Magic with the kit's magicrc and writes ``build/layout/vco.mag`` with its subcells and ``vco.gds``. The script sources one file a cell: ``lib.tcl`` (placing and wiring helpers), ``stage.tcl``, ``band.tcl``, ``bias.tcl`` and ``top.tcl``. Every device is placed by the kit's own Magic generators (``sg13g2::sg13_lv_nmos``, ``sg13_lv_pmos``, ``cap_cmim``, ``rppd``), and every wire and via is painted by the script. ``make ring-plot`` redraws the picture above from the GDS.

``signoff run signoff/ring.toml`` checks the drawn vco alone: DRC in the kit's KLayout deck, netgen LVS against the xschem netlist, extraction of capacitance only, and the range_high row on the extracted ring at every crossing of 1.14 and 1.26 V with −40 and 105 °C at each corner's process. Its ``ring`` bench runs the vco with 14.0 fF kit capacitors on outp and outn, which is the input capacitance of outbuf and divider together (13.7 to 13.9 fF on either output from 0.6 to 1.0 V at typical, own AC run of their schematics). The planted fault ``band_switch_open`` leaves out the via stack from the band-2 switch to its plates, and LVS refuses it. In the clean-clone CI run of becd947 the drawn ring passed DRC and LVS, and range_high on its extraction over those crossings was 1.256 to 1.737, 0.916 to 1.342 and 1.650 to 2.231 GHz at typical, slow and fast, against at least 0.88 GHz, the least at slow, 1.14 V, −40 °C.

Floorplan
---------

The cell is 117 µm wide and 81 µm tall (9506 µm², as signoff reports it). From left to right along the bottom run the replica bias and its vbp drive, then the three stages, abutting so that their vdd and vss rails and their vbp, en and vbn tracks join. Six band cells stand above the stages, two over each stage, with the band bits and their own vdd and vss rails along their feet. The band rails meet the stages' at the right-hand edge on metal4.

- Each stage is mirrored about its centre: tail at the bottom, the pair above it, the bias and output tracks, then the loads MUN MLN MDN | MDP MLP MUP under the vdd rail in one well. Every multi-finger device has its own guard ring; the 0.15 to 0.5 µm single fingers (start-up pull-ups, enable inverter, band plate holders) have none and sit in a ringed device's well or beside ringed NMOS.
- The three stages are one cell, and the six band cells are one cell, so every stage and every node sees the same devices and the same wiring inside its cell.
- The replica (MLR, MDR, MAR, MTR) is drawn like half a stage and stands next to stage 1. The vbp drive's 30 µm loads (MLV, MDV) and its pair and tail (MAV 15 µm, MTV 33 µm) are drawn side by side.
- Each band cell holds one node's seven capacitors in a column, the plates of a group joined on metal5, with the group's switch and plate holder beside it. The capacitors' top plates are joined by one TopMetal1 sheet, which continues down over the stage as the node's riser.

Ring wiring
-----------

Every stage takes the one before crossed, so the ring has three inversions and its three links are alike. Inside a stage, outn and outp share one metal3 level, each over its own half, and the inputs stay on the pair's gate pads. Each node then runs on metal5 from its output's column straight to the next stage's gate pad, at 2 µm pitch, with the two nodes of a pair drawn to one length (30 µm for the links from stage 1 and 2, 53 µm for the wrap from stage 3). Drain and source vias of the stage devices sit at opposite ends of their stripes, so a node's stripes meet their neighbours on metal1 alone.

The extracted wiring is 30.9 to 33.9 fF on each node (own extraction of this layout, signoff/ring.toml). The node of each pair whose track lies lower, nearer the vbn track and the vss rail, carries 1.5 to 2.6 fF more than the other.

Resistor
--------

Magic writes an rppd with its PolyRes marker but without the EXTBlock layer that the kit's decks recognise it by. The script therefore writes the generated resistor to GDS, where ``allstow/extblock.py`` adds EXTBlock over its body and heads by 0.18 µm, and reads it back read-only, which keeps its layers as they are in that file.

Checks not made
---------------

- Magic's own DRC flags 39 MIM.e errors in the band cell where TopMetal1 leaves a capacitor's top contact. Its rule does not follow the contact into the metal joined to it, and the kit's own two-capacitor array is flagged the same way. The kit's KLayout deck, which signoff runs, passes that rule.
- Resistance is not extracted, and antenna and density rules are not run, as signoff notes.
