* Static code pattern from one source: set VCODE to the code

VCODE code 0 0
BP0 d0p 0 V = vdd * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
BP1 d1p 0 V = vdd * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
BP2 d2p 0 V = vdd * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
BP3 d3p 0 V = vdd * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
BP4 d4p 0 V = vdd * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BP5 d5p 0 V = vdd * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
BP6 d6p 0 V = vdd * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
BP7 d7p 0 V = vdd * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
