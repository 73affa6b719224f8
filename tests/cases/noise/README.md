`filter_noise.txt` is the wrdata output of the filter deck in `noise/sources.py` (`run_filter`), written by ngspice 45
at tt with trim code 15 and vctrl held at 0.3804 V. The parser tests read it as it stands and in broken copies.
