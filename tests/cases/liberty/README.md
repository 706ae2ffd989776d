# Liberty test cases

`dlxtp_1_tt.json`, `dlxtn_2_tt.json`, `inv_1_tt.json`, `sdfxtp_1_tt.json` and `sdlclkp_4_tt.json` are synthetic measurement files, not simulation results; `make_cases.py` in this folder wrote them (`.venv/bin/python tests/cases/liberty/make_cases.py`), and `tests/test_liberty.py` checks that they still match its output.
