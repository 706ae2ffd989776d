# Borrowing reports

These OpenSTA reports are made up for the tests of the borrowing comparison. Each one has the form that `sta/borrow.tcl` prints (the D check, then the Q path, between the three `borrow:` lines), with round figures chosen by hand.

| File | Latch | D arrival | Shows |
|---|---|---|---|
| `before.log` | dlxtp_1 | -0.4 ns, falling | Q launched by the opening edge, 0.22 ns, nothing borrowed |
| `inside.log` | dlxtp_1 | 0.8 ns, rising | 0.8 ns borrowed and Q at 1.1 ns |
| `past.log` | dlxtp_1 | 1.95 ns, rising | the full 1.88 ns borrowed and a violation of 0.07 ns at D |
| `inside_negative.log` | dlxtn_2 | 0.5 ns, rising | 0.5 ns borrowed from the falling edge and Q at 0.85 ns, with the shifted time column that OpenSTA prints for a clock whose falling edge closes the period |
