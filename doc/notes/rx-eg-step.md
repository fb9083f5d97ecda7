# hyb: eg step of 2.51 % at ff

**What failed.** With 12 fixed units the eg steps were 2.34-2.41 % at tt and ss but reached 2.507 %
at ff (`signoff sim signoff/dael.toml hybdc --corner ff`, hybdc with tf, 12-unit version), over the
2.5 % limit. Steps alternated 2.2 % and 2.5 %.

**Cause.** Bit 0's half unit comes from degeneration by its stacked 1-fin switches. At ff (cold, fast)
the switches' resistance is a larger share of the input device's 1/gm than at tt, so bit 0 weighs
0.47 of bit 1 instead of 0.50, and the step from code 2n+1 to 2n+2 grows.

**Fix.** A 13th fixed unit raises the nominal gm by 5 % and shrinks every step alike: 2.29 % at tt and
ss, 2.38 % at ff (hybdc). The range falls to -36 %/+34 % small signal; five bits cannot give both
+-40 % and 2.5 % steps (31 steps of 2.5 % are 77.5 %).
