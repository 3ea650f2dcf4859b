* Litaf control pins from the deck's parameters: calibration level, trim code and half step

* calibration level (0 or 1) and trim code from the deck, each through 1 kohm
vcal cal_src 0 {vdd * calibrate}
rcal cal_src cal 1k
vtrim5 trim5_src 0 {vdd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
vtrim4 trim4_src 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vtrim3 trim3_src 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim2 trim2_src 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim1 trim1_src 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim0 trim0_src 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
rtrim5 trim5_src trim5 1k
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
.param half_step=0
vhalf half_src 0 {vdd * half_step}
rhalf half_src half 1k
