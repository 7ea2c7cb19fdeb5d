# Drawn core, first DRC and LVS runs

The first run of `signoff run signoff/cp_core.toml` failed LVS with xndn at 75 um against 60 um in the schematic. The unit list of the down mirror row had been typed as ABBA followed by three BA pairs and a lone B, which gives four units of xnd and five of xndn. We now write it as ABBA twice, and LVS matches with 60 um on both sides. The same slip is kept as a planted fault (`tests/faults/down_mirror_finger.patch`), so that LVS is shown to refuse a mirror unit on the wrong drain.

The same run gave three kinds of rule errors, all in the device module:

| Rule | Cause | Fix |
|---|---|---|
| li.5 | the li on a gate bar stopped flush with its last contact | the li runs 0.08 um past the last contact |
| licon.7 | ring contacts 0.1 um from a ring corner, where the tap must overlap a contact by 0.12 um in one direction | ring contacts start 0.4 um from every corner |
| m1.4 (met1.4 in Magic) | the mcon array of the resistor's lower terminal was placed from the terminal's outer edge, past the met1 | mcons and met1 are both placed inside the terminal, with 0.06 um of met1 round every mcon |

After these, both configurations show zero errors in the KLayout deck and in Magic's full rules.
