* MCML levels of the specification (README, Specification): hi0 is the highest voltage an
* output may give for 0, lo1 the lowest it may give for 1. Every bench and the cells' `levels`
* drive inputs at exactly these, the weakest levels another library cell may deliver
* (doc/design_review.rst, case 3), not at VDD and VDD - Vswing.
.param hi0 = {vdd - 0.30}
.param lo1 = {vdd - 0.03}
