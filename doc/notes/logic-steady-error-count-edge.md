# Logic bench: steady-error case on a band at the edge of acceptance

- In the clean-clone run of `.ci/run` at commit 1f818e5, the steady_error case of the logic bench failed one check: at N = 13 the bench expected bands 4 and 5 to be tried, and the controller tried band 4 alone before cal_fail.
- Cause: the bench predicted the sweep counts from the model's table (band 5 at 85 against a limit of 85.8 with the acceptance at 10%), and the controller's counter read one edge more, because the count depends on where the gate falls among the fb edges. Band 5 was then out of the table, and the controller was right. The case had been written when the acceptance was 12%, where no band sat this close.
- Fix: the case now runs at an N whose serving bands hold for every count one edge higher or lower, as the other cases that depend on the band choice already did. On the tt fit that is N = 16 with band 6. The same case then passed (`benches/logic.py --only steady_error`, loop model at tt).
