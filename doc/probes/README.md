# Probes of the second plan review

These decks and scripts were run once in the session that took the second review's cases, from a scratch folder, to show each case by its shortest simulation. They are kept as they ran: the decks include `/tmp/probe/models.inc` (the cards of section tt of libs.tech/combined/sky130.lib.spice with whole paths, `.temp 25`) and cell netlists written by `signoff extract signoff/hd.toml CELL`. They are not part of the flow or of CI. Every run used `klu method=gear reltol=1e-4`, a 2 ps maximum step, edges as control vectors and `numdgt=16`, with a .spiceinit of `set num_threads=1`, `set ng_nomodcheck` and `set ngbehavior=hsa`.

| folder | case | cell | what it shows |
|---|---|---|---|
| case1 | 1 | dfxtp_1 | an undecided master survives the falling clock; tau of master and slave phases from run pairs on either side of the balance point |
| case2 | 2 | dlclkp_2 | GCLK peak against the GATE fall offset around the balance point |
| case4 | 4 | dlxtn_1 | D to Q against the offset of D before the closing GATE_N edge |

The figures are in doc/design_review.rst, section "Second review of the plan".
