# A two-row limits file for tests/test_results_table.py (written for the test).
kind = "models"
[[spec]]
name = "alpha"
figure = "b.x"
max = 0
about = "first row"
[[spec]]
name = "beta"
figure = "b.y"
min = 254
about = "second row"
