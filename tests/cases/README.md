# Test inputs

The tables in margins_known, margins_swapped and margins_garbled are written by margins_cases.py (`python3 tests/cases/margins_cases.py`). Edit the script, not the tables.

trim_flow_finish.rpt, trim_flow_route.log and trim_flow_report.log are short excerpts in the form of the stock flow's reports and logs, and the trim_rtl_*.txt files are outputs in the form of the trim logic's testbench and reset test. Both sets were written for the parser tests.

read_bitline_cases.py writes the read bitline bench's known-answer tables into each test's own folder, so no table of it is kept here.

trim_netlist/known.v and trim_netlist/known_parasitics.txt are a small netlist and a parasitics file (in SPEF form, named so that it is not taken for extraction output) in the form of the stock flow's routed results, written for the tests of the routed-netlist writer. The capacitances are round numbers chosen so that a wrong unit or a swapped net shows.
