# First drafts of the amplifier layout against the rule decks

The first GDS from `layout/error_amp.py` failed `signoff run signoff/error_amp.toml --only drc` on six rules, found by KLayout's deck and Magic's full rules together:

| Rule | Cause | Fix |
|---|---|---|
| npc.2 | An npc box over each poly contact, 0.14 um from its neighbour | One npc bar over each island's row of gate contacts |
| psdm.1 | The p-tap rings of neighbouring bands, and RL's implant against its ring, 0.35 um apart | 1 um between bands, 0.2 um more room inside the resistor ring |
| licon.2 | Ring contacts of two sides meeting at a corner | Ring contacts start 1 um from each corner |
| met1.2 | RL's met1 links crossing the spine column beside the band tracks | RL's links run on met3 |
| met3.4 | Those links 0.3 um wide over a 0.2 um via2 | Links 0.33 um wide |
| lvtn.2 | Separate lvtn boxes over MRS and MLT/MLS, 0.3 um apart | 0.2 um lvtn margin, so the boxes stand 0.4 um apart |

Each was mended in the script, and the same command then passed DRC and LVS.
