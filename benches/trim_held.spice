* LISTRA held trim code, read by every bench
* The code is the mid code until make trim has chosen one at typical.
.param trim_code = 8
.param trim0 = {trim_code - 2*floor(trim_code/2)}
.param trim1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
