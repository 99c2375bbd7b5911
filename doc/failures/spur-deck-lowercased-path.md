# spur: the deck's lock points lost to a lowercased path

The first spur deck in signoff/ ran `python3 $ROOT/benches/spur_measure.py --lock ...` in backquotes inside `set` to get each mode's lock vi and trim. ngspice lowercases the values of `set`, so the path reached the shell in lower case. In the development clones the path had no capital, and the bench passed. In the check run of commit abd983f, on a clone under /tmp/ciD, the shell looked for /tmp/cid/main/benches/spur_measure.py, the deck found no lock points and quit, and both spur rows gave no value (`.ci/run` failed).

The lock points now come from benches/spur_lock_ss.inc, a `.control` block generated from model/params_ss.txt by `spur_measure.py --write-lock` (make model-fit writes it again) and included by path, which ngspice keeps as written. The post script still fails when the deck ran at another vi or trim than the fitted file and the RTL give, and a unit test fails when the committed include differs from the fitted file. The bench then gave -68.2 and -92.4 dBc at ss_125c_1v71 from a copy of the tree under /tmp/SpurTest, in 63 CPU-seconds.
