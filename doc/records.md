# Records through the model

<!-- written by scripts/records.py (make records); do not edit by hand -->

These records come from the Verilog-A model, not from the transistors, except where a column says so. They were made by `make records` on commit d3b378c. Each mismatch draw runs the model bench's block runs (the extracted ladder from an ideal VREF, and the reference chain with the output buffer) with that draw's mismatch, fits the model to them, trims the model by the production trim at 1.8 V and 27 C, the offset and then the gain, and reads every code at 27 C and code 255 from -40 to 125 C in 5 C steps at the corner's supply. DNL and INL use the endpoint line of codes 8 and 255. The limits are the specification's. The model's trim gain follows the string's law through its end codes, so a mismatch of single string units does not reach the trim window here.

| Run | Command | Minutes |
|---|---|---|
| draws_tt | `signoff sim signoff/toprung.toml records_draw --corner tt --samples 500 -j 8 --out build/records/draws_tt` | 34.9 |
| draws_ss_cold | `signoff sim signoff/toprung.toml records_draw --corner ss_cold --samples 100 -j 8 --out build/records/draws_ss_cold` | 11.3 |
| draws_ss_hot | `signoff sim signoff/toprung.toml records_draw --corner ss_hot --samples 100 -j 8 --out build/records/draws_ss_hot` | 7.9 |
| draws_ff_cold | `signoff sim signoff/toprung.toml records_draw --corner ff_cold --samples 100 -j 8 --out build/records/draws_ff_cold` | 8.4 |
| draws_ff_hot | `signoff sim signoff/toprung.toml records_draw --corner ff_hot --samples 100 -j 8 --out build/records/draws_ff_hot` | 7.9 |
| temperature | `signoff sim signoff/toprung.toml records_temperature --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 8 --out build/records/temperature` | 4.2 |

## Linearity and trim yield over mismatch draws

### tt, 500 draws

500 draws gave figures and 0 gave none.

| Figure | Minimum | Median | Mean | Sigma | 99th percentile | Maximum |
|---|---|---|---|---|---|---|
| Largest abs(DNL), LSB | 0.0043 | 0.0525 | 0.0590 | 0.0342 | 0.1645 | 0.1832 |
| Largest abs(INL), LSB | 0.0051 | 0.0356 | 0.0370 | 0.0172 | 0.0863 | 0.0947 |
| Full-scale error after trim, % | -0.249 | -0.013 | -0.007 | 0.136 | 0.239 | 0.243 |
| Full-scale drift, % | 0.364 | 0.535 | 0.569 | 0.138 | 1.070 | 1.164 |
| TUE at 27 C, LSB | 0.326 | 0.527 | 0.518 | 0.091 | 0.669 | 0.684 |
| Intercept after trim, mV | 1.496 | 2.345 | 2.344 | 0.446 | 3.120 | 3.171 |
| Gain trim code | 21 | 36 | 36 | 5 | 48 | 50 |
| Offset trim code | 5 | 18 | 18 | 4 | 28 | 29 |
| VREF at trim code 36, V | 0.55814 | 0.60033 | 0.59965 | 0.01398 | 0.62920 | 0.64205 |

| Within the limit | Fraction of all draws |
|---|---|
| Trim accepted | 99.8% (499 of 500) |
| abs(DNL) at most 0.5 LSB | 99.8% (499 of 500) |
| abs(INL) at most 1.0 LSB | 99.8% (499 of 500) |
| Monotonic | 99.8% (499 of 500) |
| Full-scale error -0.5 to 0.5% | 99.8% (499 of 500) |
| Full-scale drift -2.0 to 2.0% | 99.8% (499 of 500) |
| All of the above (trim yield) | 99.8% (499 of 500) |

Draws outside a limit:

- sample 392: trim refused, no two neighbouring offset codes bracket the intercept target of 2.344 mV (intercept -39.469 to 0.516 mV)

### ss_cold, 100 draws

100 draws gave figures and 0 gave none.

| Figure | Minimum | Median | Mean | Sigma | 99th percentile | Maximum |
|---|---|---|---|---|---|---|
| Largest abs(DNL), LSB | 0.0052 | 0.0449 | 0.0528 | 0.0333 | 0.1510 | 0.1630 |
| Largest abs(INL), LSB | 0.0062 | 0.0308 | 0.0338 | 0.0166 | 0.0776 | 0.0849 |
| Full-scale error after trim, % | -0.338 | -0.099 | -0.084 | 0.158 | 0.175 | 0.184 |
| Full-scale drift, % | 0.386 | 0.567 | 0.574 | 0.109 | 0.985 | 1.000 |
| TUE at 27 C, LSB | 0.367 | 0.615 | 0.597 | 0.122 | 0.843 | 0.862 |
| Intercept after trim, mV | 1.502 | 2.264 | 2.339 | 0.494 | 3.158 | 3.263 |
| Gain trim code | 32 | 43 | 43 | 5 | 54 | 56 |
| Offset trim code | 7 | 18 | 18 | 4 | 26 | 26 |
| VREF at trim code 36, V | 0.54006 | 0.57843 | 0.57778 | 0.01347 | 0.60103 | 0.60903 |

| Within the limit | Fraction of all draws |
|---|---|
| Trim accepted | 100.0% (100 of 100) |
| abs(DNL) at most 0.5 LSB | 100.0% (100 of 100) |
| abs(INL) at most 1.0 LSB | 100.0% (100 of 100) |
| Monotonic | 100.0% (100 of 100) |
| Full-scale error -0.5 to 0.5% | 100.0% (100 of 100) |
| Full-scale drift -2.0 to 2.0% | 100.0% (100 of 100) |
| All of the above (trim yield) | 100.0% (100 of 100) |

### ss_hot, 100 draws

100 draws gave figures and 0 gave none.

| Figure | Minimum | Median | Mean | Sigma | 99th percentile | Maximum |
|---|---|---|---|---|---|---|
| Largest abs(DNL), LSB | 0.0067 | 0.0466 | 0.0548 | 0.0338 | 0.1574 | 0.1724 |
| Largest abs(INL), LSB | 0.0055 | 0.0310 | 0.0345 | 0.0170 | 0.0812 | 0.0870 |
| Full-scale error after trim, % | -0.341 | -0.065 | -0.075 | 0.158 | 0.172 | 0.181 |
| Full-scale drift, % | 0.376 | 0.572 | 0.574 | 0.115 | 1.035 | 1.041 |
| TUE at 27 C, LSB | 0.375 | 0.600 | 0.597 | 0.119 | 0.851 | 0.871 |
| Intercept after trim, mV | 1.468 | 2.319 | 2.373 | 0.491 | 3.182 | 3.185 |
| Gain trim code | 32 | 43 | 43 | 5 | 54 | 56 |
| Offset trim code | 7 | 18 | 18 | 4 | 26 | 26 |
| VREF at trim code 36, V | 0.54006 | 0.57843 | 0.57778 | 0.01347 | 0.60103 | 0.60903 |

| Within the limit | Fraction of all draws |
|---|---|
| Trim accepted | 100.0% (100 of 100) |
| abs(DNL) at most 0.5 LSB | 100.0% (100 of 100) |
| abs(INL) at most 1.0 LSB | 100.0% (100 of 100) |
| Monotonic | 100.0% (100 of 100) |
| Full-scale error -0.5 to 0.5% | 100.0% (100 of 100) |
| Full-scale drift -2.0 to 2.0% | 100.0% (100 of 100) |
| All of the above (trim yield) | 100.0% (100 of 100) |

### ff_cold, 100 draws

100 draws gave figures and 0 gave none.

| Figure | Minimum | Median | Mean | Sigma | 99th percentile | Maximum |
|---|---|---|---|---|---|---|
| Largest abs(DNL), LSB | 0.0042 | 0.0445 | 0.0524 | 0.0333 | 0.1572 | 0.1579 |
| Largest abs(INL), LSB | 0.0047 | 0.0315 | 0.0337 | 0.0165 | 0.0812 | 0.0836 |
| Full-scale error after trim, % | -0.178 | 0.060 | 0.061 | 0.138 | 0.288 | 0.294 |
| Full-scale drift, % | 0.331 | 0.515 | 0.533 | 0.128 | 1.042 | 1.049 |
| TUE at 27 C, LSB | 0.332 | 0.532 | 0.519 | 0.105 | 0.734 | 0.749 |
| Intercept after trim, mV | 1.699 | 2.429 | 2.401 | 0.379 | 2.990 | 3.087 |
| Gain trim code | 17 | 27 | 27 | 5 | 38 | 40 |
| Offset trim code | 5 | 18 | 18 | 5 | 29 | 30 |
| VREF at trim code 36, V | 0.58692 | 0.62542 | 0.62462 | 0.01350 | 0.64747 | 0.65530 |

| Within the limit | Fraction of all draws |
|---|---|
| Trim accepted | 100.0% (100 of 100) |
| abs(DNL) at most 0.5 LSB | 100.0% (100 of 100) |
| abs(INL) at most 1.0 LSB | 100.0% (100 of 100) |
| Monotonic | 100.0% (100 of 100) |
| Full-scale error -0.5 to 0.5% | 100.0% (100 of 100) |
| Full-scale drift -2.0 to 2.0% | 100.0% (100 of 100) |
| All of the above (trim yield) | 100.0% (100 of 100) |

### ff_hot, 100 draws

100 draws gave figures and 0 gave none.

| Figure | Minimum | Median | Mean | Sigma | 99th percentile | Maximum |
|---|---|---|---|---|---|---|
| Largest abs(DNL), LSB | 0.0062 | 0.0468 | 0.0554 | 0.0341 | 0.1591 | 0.1746 |
| Largest abs(INL), LSB | 0.0049 | 0.0314 | 0.0348 | 0.0171 | 0.0822 | 0.0879 |
| Full-scale error after trim, % | -0.179 | 0.053 | 0.055 | 0.137 | 0.285 | 0.291 |
| Full-scale drift, % | 0.329 | 0.517 | 0.534 | 0.127 | 1.040 | 1.047 |
| TUE at 27 C, LSB | 0.310 | 0.506 | 0.508 | 0.109 | 0.727 | 0.741 |
| Intercept after trim, mV | 1.631 | 2.416 | 2.356 | 0.391 | 3.009 | 3.041 |
| Gain trim code | 17 | 27 | 27 | 5 | 38 | 40 |
| Offset trim code | 5 | 18 | 18 | 5 | 29 | 29 |
| VREF at trim code 36, V | 0.58692 | 0.62542 | 0.62462 | 0.01350 | 0.64747 | 0.65530 |

| Within the limit | Fraction of all draws |
|---|---|
| Trim accepted | 100.0% (100 of 100) |
| abs(DNL) at most 0.5 LSB | 100.0% (100 of 100) |
| abs(INL) at most 1.0 LSB | 100.0% (100 of 100) |
| Monotonic | 100.0% (100 of 100) |
| Full-scale error -0.5 to 0.5% | 100.0% (100 of 100) |
| Full-scale drift -2.0 to 2.0% | 100.0% (100 of 100) |
| All of the above (trim yield) | 100.0% (100 of 100) |

## Trimmed full scale against temperature

Each corner's model is fitted without mismatch. The model and the transistors are each trimmed by the benches' search at 1.8 V and 27 C and then swept from -40 to 125 C at the corner's supply. Drift is the largest change from 27 C, and the model error is the model's full scale over the transistors' less one. The cold and hot corners of one process share their supply, so their sweeps differ only in the corner point that the model is fitted at.

| Corner | Trim code, model / transistors | Model drift, % | Transistor drift, % | Largest model error, % |
|---|---|---|---|---|
| tt | 35 / 35 | 0.415 | 0.433 | -0.128 |
| ss_cold | 44 / 44 | 0.463 | 0.452 | -0.114 |
| ss_hot | 44 / 44 | 0.447 | 0.452 | -0.126 |
| ff_cold | 27 / 27 | 0.420 | 0.430 | -0.135 |
| ff_hot | 27 / 27 | 0.417 | 0.430 | -0.130 |

Full scale in volts, model first and transistors second at each corner.

| Temperature, C | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| -40 | 1.2028 / 1.2030 | 1.2054 / 1.2055 | 1.2055 / 1.2055 | 1.2033 / 1.2034 | 1.2033 / 1.2034 |
| -35 | 1.2022 / 1.2019 | 1.2048 / 1.2046 | 1.2049 / 1.2046 | 1.2027 / 1.2024 | 1.2027 / 1.2024 |
| -30 | 1.2016 / 1.2010 | 1.2043 / 1.2038 | 1.2044 / 1.2038 | 1.2021 / 1.2016 | 1.2021 / 1.2016 |
| -25 | 1.2011 / 1.2003 | 1.2038 / 1.2031 | 1.2038 / 1.2031 | 1.2016 / 1.2009 | 1.2016 / 1.2009 |
| -20 | 1.2006 / 1.1997 | 1.2033 / 1.2025 | 1.2033 / 1.2025 | 1.2011 / 1.2002 | 1.2011 / 1.2002 |
| -15 | 1.2001 / 1.1992 | 1.2029 / 1.2020 | 1.2029 / 1.2020 | 1.2006 / 1.1997 | 1.2007 / 1.1997 |
| -10 | 1.1997 / 1.1988 | 1.2025 / 1.2015 | 1.2025 / 1.2015 | 1.2002 / 1.1993 | 1.2002 / 1.1993 |
| -5 | 1.1993 / 1.1984 | 1.2021 / 1.2012 | 1.2021 / 1.2012 | 1.1998 / 1.1989 | 1.1999 / 1.1989 |
| 0 | 1.1990 / 1.1981 | 1.2018 / 1.2010 | 1.2018 / 1.2010 | 1.1995 / 1.1987 | 1.1995 / 1.1987 |
| 5 | 1.1987 / 1.1979 | 1.2015 / 1.2007 | 1.2015 / 1.2007 | 1.1992 / 1.1985 | 1.1992 / 1.1985 |
| 10 | 1.1984 / 1.1978 | 1.2012 / 1.2006 | 1.2012 / 1.2006 | 1.1989 / 1.1983 | 1.1989 / 1.1983 |
| 15 | 1.1982 / 1.1977 | 1.2010 / 1.2006 | 1.2010 / 1.2006 | 1.1987 / 1.1982 | 1.1987 / 1.1982 |
| 20 | 1.1980 / 1.1977 | 1.2009 / 1.2006 | 1.2008 / 1.2006 | 1.1985 / 1.1982 | 1.1985 / 1.1982 |
| 25 | 1.1979 / 1.1977 | 1.2007 / 1.2006 | 1.2007 / 1.2006 | 1.1983 / 1.1982 | 1.1983 / 1.1982 |
| 30 | 1.1977 / 1.1978 | 1.2006 / 1.2007 | 1.2006 / 1.2007 | 1.1982 / 1.1983 | 1.1982 / 1.1983 |
| 35 | 1.1977 / 1.1979 | 1.2006 / 1.2009 | 1.2005 / 1.2009 | 1.1981 / 1.1984 | 1.1981 / 1.1984 |
| 40 | 1.1976 / 1.1981 | 1.2006 / 1.2010 | 1.2005 / 1.2010 | 1.1980 / 1.1986 | 1.1981 / 1.1986 |
| 45 | 1.1976 / 1.1983 | 1.2006 / 1.2012 | 1.2005 / 1.2012 | 1.1980 / 1.1987 | 1.1980 / 1.1987 |
| 50 | 1.1976 / 1.1985 | 1.2007 / 1.2014 | 1.2006 / 1.2014 | 1.1980 / 1.1989 | 1.1981 / 1.1989 |
| 55 | 1.1977 / 1.1987 | 1.2008 / 1.2017 | 1.2007 / 1.2017 | 1.1981 / 1.1991 | 1.1981 / 1.1991 |
| 60 | 1.1978 / 1.1990 | 1.2009 / 1.2020 | 1.2008 / 1.2020 | 1.1981 / 1.1994 | 1.1982 / 1.1994 |
| 65 | 1.1980 / 1.1992 | 1.2011 / 1.2023 | 1.2010 / 1.2023 | 1.1983 / 1.1996 | 1.1983 / 1.1996 |
| 70 | 1.1981 / 1.1995 | 1.2013 / 1.2026 | 1.2012 / 1.2026 | 1.1984 / 1.1999 | 1.1985 / 1.1999 |
| 75 | 1.1984 / 1.1998 | 1.2016 / 1.2029 | 1.2014 / 1.2029 | 1.1986 / 1.2002 | 1.1987 / 1.2002 |
| 80 | 1.1986 / 1.2001 | 1.2018 / 1.2032 | 1.2017 / 1.2032 | 1.1988 / 1.2004 | 1.1989 / 1.2004 |
| 85 | 1.1989 / 1.2004 | 1.2022 / 1.2036 | 1.2020 / 1.2036 | 1.1991 / 1.2007 | 1.1992 / 1.2007 |
| 90 | 1.1992 / 1.2007 | 1.2026 / 1.2039 | 1.2024 / 1.2039 | 1.1994 / 1.2010 | 1.1995 / 1.2010 |
| 95 | 1.1996 / 1.2011 | 1.2030 / 1.2042 | 1.2028 / 1.2042 | 1.1998 / 1.2013 | 1.1998 / 1.2013 |
| 100 | 1.2000 / 1.2014 | 1.2034 / 1.2046 | 1.2032 / 1.2046 | 1.2001 / 1.2016 | 1.2002 / 1.2016 |
| 105 | 1.2004 / 1.2017 | 1.2039 / 1.2049 | 1.2037 / 1.2049 | 1.2005 / 1.2019 | 1.2006 / 1.2019 |
| 110 | 1.2009 / 1.2020 | 1.2044 / 1.2052 | 1.2042 / 1.2052 | 1.2010 / 1.2022 | 1.2011 / 1.2022 |
| 115 | 1.2014 / 1.2023 | 1.2050 / 1.2056 | 1.2048 / 1.2056 | 1.2015 / 1.2024 | 1.2015 / 1.2024 |
| 120 | 1.2020 / 1.2025 | 1.2056 / 1.2058 | 1.2054 / 1.2058 | 1.2020 / 1.2026 | 1.2021 / 1.2026 |
| 125 | 1.2026 / 1.2027 | 1.2062 / 1.2061 | 1.2060 / 1.2061 | 1.2025 / 1.2027 | 1.2026 / 1.2027 |
