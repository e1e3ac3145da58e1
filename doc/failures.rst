Design failures
===============

Each failure met while building the loop, with its cause and the fix. Figures name the run that showed them.

Behavioural loop pulled vctrl out of the window
-----------------------------------------------

The first behavioural loop run (all seven blocks behavioural, typical) never settled, and vctrl climbed from 0.545 V to 0.64 V in 2 µs. The bench drove the band inputs low whatever band was asked for, so the behavioural ring ran in band 0 at about 1.09 GHz, and the loop had to pull 290 MHz out of a 1 GHz/V ring. The band inputs now follow the bench's band argument, and the same run then settled within 0.67 µs of a 1.2 ns reference phase step.
