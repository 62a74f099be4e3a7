# Records through the model

<!-- written by scripts/records.py (make records); do not edit by hand -->

These records come from the Verilog-A model, not from the transistors, except where a column says so. They were made by `make records` on commit abb3742. Each mismatch draw runs the model bench's block runs (the extracted ladder from an ideal VREF, and the reference chain with the output buffer) with that draw's mismatch, fits the model to them, trims the model by the production trim at 1.8 V and 27 C, and reads every code at 27 C and code 255 from -40 to 125 C in 5 C steps at the corner's supply. DNL and INL use the endpoint line of codes 8 and 255. The limits are the specification's. The model's trim gain follows the string's law through its end codes, so a mismatch of single string units does not reach the trim window here.

| Run | Command | Minutes |
|---|---|---|
| draws_tt | `signoff sim signoff/toprung.toml records_draw --corner tt --samples 500 -j 6 --out build/records/draws_tt` | 36.4 |
| draws_ss_cold | `signoff sim signoff/toprung.toml records_draw --corner ss_cold --samples 100 -j 6 --out build/records/draws_ss_cold` | 6.4 |
| draws_ss_hot | `signoff sim signoff/toprung.toml records_draw --corner ss_hot --samples 100 -j 6 --out build/records/draws_ss_hot` | 4.0 |
| draws_ff_cold | `signoff sim signoff/toprung.toml records_draw --corner ff_cold --samples 100 -j 6 --out build/records/draws_ff_cold` | 4.4 |
| draws_ff_hot | `signoff sim signoff/toprung.toml records_draw --corner ff_hot --samples 100 -j 6 --out build/records/draws_ff_hot` | 4.4 |
| temperature | `signoff sim signoff/toprung.toml records_temperature --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 6 --out build/records/temperature` | 1.7 |

## Linearity and trim yield over mismatch draws

### tt, 500 draws

500 draws gave figures and 0 gave none.

| Figure | Minimum | Median | Mean | Sigma | 99th percentile | Maximum |
|---|---|---|---|---|---|---|
| Largest abs(DNL), LSB | 0.0038 | 0.0523 | 0.0596 | 0.0347 | 0.1717 | 0.2632 |
| Largest abs(INL), LSB | 0.0054 | 0.0348 | 0.0372 | 0.0175 | 0.0890 | 0.1366 |
| Full-scale error after trim, % | -0.255 | -0.001 | -0.004 | 0.137 | 0.231 | 0.242 |
| Full-scale drift, % | 0.238 | 0.471 | 0.510 | 0.165 | 1.070 | 1.188 |
| Trim code | 22 | 36 | 36 | 5 | 49 | 50 |
| VREF at trim code 36, V | 0.55813 | 0.60032 | 0.59964 | 0.01398 | 0.62919 | 0.64205 |

| Within the limit | Fraction of all draws |
|---|---|
| Trim accepted | 100.0% (500 of 500) |
| abs(DNL) at most 0.5 LSB | 100.0% (500 of 500) |
| abs(INL) at most 1.0 LSB | 100.0% (500 of 500) |
| Monotonic | 100.0% (500 of 500) |
| Full-scale error -0.5 to 0.5% | 100.0% (500 of 500) |
| Full-scale drift -2.0 to 2.0% | 100.0% (500 of 500) |
| All of the above (trim yield) | 100.0% (500 of 500) |

### ss_cold, 100 draws

100 draws gave figures and 0 gave none.

| Figure | Minimum | Median | Mean | Sigma | 99th percentile | Maximum |
|---|---|---|---|---|---|---|
| Largest abs(DNL), LSB | 0.0070 | 0.0514 | 0.0562 | 0.0302 | 0.1422 | 0.1434 |
| Largest abs(INL), LSB | 0.0064 | 0.0357 | 0.0363 | 0.0153 | 0.0748 | 0.0772 |
| Full-scale error after trim, % | -0.327 | -0.056 | -0.069 | 0.142 | 0.157 | 0.174 |
| Full-scale drift, % | 0.372 | 0.535 | 0.551 | 0.110 | 0.944 | 0.983 |
| Trim code | 34 | 44 | 44 | 5 | 55 | 57 |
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
| Largest abs(DNL), LSB | 0.0058 | 0.0544 | 0.0577 | 0.0311 | 0.1501 | 0.1518 |
| Largest abs(INL), LSB | 0.0063 | 0.0369 | 0.0372 | 0.0154 | 0.0782 | 0.0800 |
| Full-scale error after trim, % | -0.329 | -0.048 | -0.067 | 0.141 | 0.162 | 0.172 |
| Full-scale drift, % | 0.375 | 0.536 | 0.551 | 0.114 | 0.990 | 1.029 |
| Trim code | 34 | 44 | 44 | 5 | 55 | 57 |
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
| Largest abs(DNL), LSB | 0.0081 | 0.0522 | 0.0559 | 0.0304 | 0.1365 | 0.1485 |
| Largest abs(INL), LSB | 0.0069 | 0.0361 | 0.0361 | 0.0154 | 0.0717 | 0.0787 |
| Full-scale error after trim, % | -0.178 | 0.070 | 0.058 | 0.134 | 0.278 | 0.282 |
| Full-scale drift, % | -0.491 | 0.418 | 0.394 | 0.258 | 1.014 | 1.046 |
| Trim code | 18 | 28 | 28 | 5 | 39 | 41 |
| VREF at trim code 36, V | 0.58686 | 0.62536 | 0.62456 | 0.01350 | 0.64740 | 0.65525 |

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
| Largest abs(DNL), LSB | 0.0057 | 0.0544 | 0.0582 | 0.0313 | 0.1521 | 0.1539 |
| Largest abs(INL), LSB | 0.0069 | 0.0369 | 0.0375 | 0.0155 | 0.0793 | 0.0812 |
| Full-scale error after trim, % | -0.181 | 0.068 | 0.057 | 0.134 | 0.282 | 0.285 |
| Full-scale drift, % | -0.484 | 0.414 | 0.392 | 0.255 | 1.011 | 1.042 |
| Trim code | 18 | 28 | 28 | 5 | 39 | 41 |
| VREF at trim code 36, V | 0.58686 | 0.62536 | 0.62456 | 0.01350 | 0.64740 | 0.65525 |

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
| tt | 36 / 36 | 0.415 | 0.416 | -0.157 |
| ss_cold | 44 / 44 | 0.422 | 0.411 | -0.127 |
| ss_hot | 44 / 44 | 0.413 | 0.411 | -0.135 |
| ff_cold | 28 / 28 | 0.429 | 0.430 | -0.256 |
| ff_hot | 28 / 28 | 0.424 | 0.430 | -0.248 |

Full scale in volts, model first and transistors second at each corner.

| Temperature, C | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| -40 | 1.2056 / 1.2056 | 1.2038 / 1.2039 | 1.2038 / 1.2039 | 1.2063 / 1.2062 | 1.2063 / 1.2062 |
| -35 | 1.2050 / 1.2046 | 1.2032 / 1.2028 | 1.2032 / 1.2028 | 1.2058 / 1.2053 | 1.2058 / 1.2053 |
| -30 | 1.2045 / 1.2038 | 1.2026 / 1.2020 | 1.2027 / 1.2020 | 1.2053 / 1.2044 | 1.2053 / 1.2044 |
| -25 | 1.2040 / 1.2030 | 1.2021 / 1.2013 | 1.2022 / 1.2013 | 1.2049 / 1.2037 | 1.2049 / 1.2037 |
| -20 | 1.2035 / 1.2024 | 1.2017 / 1.2008 | 1.2017 / 1.2008 | 1.2044 / 1.2031 | 1.2044 / 1.2031 |
| -15 | 1.2031 / 1.2019 | 1.2012 / 1.2002 | 1.2012 / 1.2002 | 1.2040 / 1.2026 | 1.2040 / 1.2026 |
| -10 | 1.2026 / 1.2015 | 1.2008 / 1.1998 | 1.2008 / 1.1998 | 1.2036 / 1.2022 | 1.2036 / 1.2022 |
| -5 | 1.2023 / 1.2012 | 1.2005 / 1.1995 | 1.2005 / 1.1995 | 1.2032 / 1.2018 | 1.2032 / 1.2018 |
| 0 | 1.2019 / 1.2009 | 1.2001 / 1.1992 | 1.2001 / 1.1992 | 1.2028 / 1.2015 | 1.2029 / 1.2015 |
| 5 | 1.2016 / 1.2007 | 1.1998 / 1.1990 | 1.1998 / 1.1990 | 1.2025 / 1.2013 | 1.2025 / 1.2013 |
| 10 | 1.2013 / 1.2006 | 1.1996 / 1.1989 | 1.1996 / 1.1989 | 1.2022 / 1.2012 | 1.2022 / 1.2012 |
| 15 | 1.2011 / 1.2005 | 1.1994 / 1.1989 | 1.1993 / 1.1989 | 1.2018 / 1.2011 | 1.2019 / 1.2011 |
| 20 | 1.2009 / 1.2005 | 1.1992 / 1.1989 | 1.1992 / 1.1989 | 1.2015 / 1.2011 | 1.2016 / 1.2011 |
| 25 | 1.2007 / 1.2005 | 1.1991 / 1.1990 | 1.1990 / 1.1990 | 1.2012 / 1.2011 | 1.2013 / 1.2011 |
| 30 | 1.2005 / 1.2006 | 1.1989 / 1.1990 | 1.1989 / 1.1990 | 1.2010 / 1.2011 | 1.2010 / 1.2011 |
| 35 | 1.2004 / 1.2007 | 1.1989 / 1.1992 | 1.1988 / 1.1992 | 1.2007 / 1.2012 | 1.2008 / 1.2012 |
| 40 | 1.2003 / 1.2009 | 1.1989 / 1.1993 | 1.1988 / 1.1993 | 1.2005 / 1.2013 | 1.2005 / 1.2013 |
| 45 | 1.2003 / 1.2010 | 1.1989 / 1.1995 | 1.1988 / 1.1995 | 1.2003 / 1.2014 | 1.2003 / 1.2014 |
| 50 | 1.2002 / 1.2012 | 1.1989 / 1.1998 | 1.1988 / 1.1998 | 1.2000 / 1.2015 | 1.2001 / 1.2015 |
| 55 | 1.2002 / 1.2014 | 1.1990 / 1.2000 | 1.1989 / 1.2000 | 1.1999 / 1.2016 | 1.1999 / 1.2016 |
| 60 | 1.2003 / 1.2017 | 1.1991 / 1.2003 | 1.1990 / 1.2003 | 1.1997 / 1.2017 | 1.1998 / 1.2017 |
| 65 | 1.2004 / 1.2019 | 1.1993 / 1.2006 | 1.1992 / 1.2006 | 1.1995 / 1.2019 | 1.1996 / 1.2019 |
| 70 | 1.2005 / 1.2021 | 1.1995 / 1.2009 | 1.1994 / 1.2009 | 1.1994 / 1.2020 | 1.1995 / 1.2020 |
| 75 | 1.2006 / 1.2024 | 1.1997 / 1.2012 | 1.1996 / 1.2012 | 1.1993 / 1.2020 | 1.1993 / 1.2020 |
| 80 | 1.2008 / 1.2026 | 1.2000 / 1.2015 | 1.1999 / 1.2015 | 1.1992 / 1.2021 | 1.1992 / 1.2021 |
| 85 | 1.2010 / 1.2029 | 1.2003 / 1.2018 | 1.2002 / 1.2018 | 1.1991 / 1.2021 | 1.1992 / 1.2021 |
| 90 | 1.2012 / 1.2031 | 1.2006 / 1.2021 | 1.2005 / 1.2021 | 1.1990 / 1.2021 | 1.1991 / 1.2021 |
| 95 | 1.2015 / 1.2033 | 1.2010 / 1.2024 | 1.2009 / 1.2024 | 1.1989 / 1.2020 | 1.1990 / 1.2020 |
| 100 | 1.2018 / 1.2035 | 1.2014 / 1.2027 | 1.2013 / 1.2027 | 1.1989 / 1.2018 | 1.1990 / 1.2018 |
| 105 | 1.2021 / 1.2037 | 1.2019 / 1.2030 | 1.2018 / 1.2030 | 1.1989 / 1.2015 | 1.1990 / 1.2015 |
| 110 | 1.2025 / 1.2038 | 1.2024 / 1.2033 | 1.2022 / 1.2033 | 1.1989 / 1.2011 | 1.1990 / 1.2011 |
| 115 | 1.2029 / 1.2038 | 1.2029 / 1.2036 | 1.2028 / 1.2036 | 1.1989 / 1.2006 | 1.1990 / 1.2006 |
| 120 | 1.2033 / 1.2038 | 1.2035 / 1.2038 | 1.2033 / 1.2038 | 1.1989 / 1.1999 | 1.1990 / 1.1999 |
| 125 | 1.2038 / 1.2037 | 1.2041 / 1.2039 | 1.2039 / 1.2039 | 1.1990 / 1.1990 | 1.1991 / 1.1990 |
