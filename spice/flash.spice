.subckt flash vinp vinn outp outn vrefp vrefn vcmc sel_in sel_out tap sample strobe d0 d1 d2 d3 d4 d5 d6 d7 vdd vss

xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder

* comparator j decides at (2j - 7) x 0.1 V
xcomparator0 vinp vinn outp outn t1 t15 vcmc sel_in sel_out tap sample strobe d0 vdd vss comparator
xcomparator1 vinp vinn outp outn t3 t13 vcmc sel_in sel_out tap sample strobe d1 vdd vss comparator
xcomparator2 vinp vinn outp outn t5 t11 vcmc sel_in sel_out tap sample strobe d2 vdd vss comparator
xcomparator3 vinp vinn outp outn t7 t9 vcmc sel_in sel_out tap sample strobe d3 vdd vss comparator
xcomparator4 vinp vinn outp outn t9 t7 vcmc sel_in sel_out tap sample strobe d4 vdd vss comparator
xcomparator5 vinp vinn outp outn t11 t5 vcmc sel_in sel_out tap sample strobe d5 vdd vss comparator
xcomparator6 vinp vinn outp outn t13 t3 vcmc sel_in sel_out tap sample strobe d6 vdd vss comparator
xcomparator7 vinp vinn outp outn t15 t1 vcmc sel_in sel_out tap sample strobe d7 vdd vss comparator

* wiring estimates, signal and enable nets run past all eight comparators
cwire_vinp vinp vss 40f
cwire_vinn vinn vss 40f
cwire_outp outp vss 40f
cwire_outn outn vss 40f
cwire_vcmc vcmc vss 40f
cwire_sel_in sel_in vss 30f
cwire_sel_out sel_out vss 30f
cwire_tap tap vss 30f
cwire_sample sample vss 30f
cwire_strobe strobe vss 30f

* wiring estimates, each odd tap reaches two comparators
cwire_t1 t1 vss 10f
cwire_t3 t3 vss 10f
cwire_t5 t5 vss 10f
cwire_t7 t7 vss 10f
cwire_t9 t9 vss 10f
cwire_t11 t11 vss 10f
cwire_t13 t13 vss 10f
cwire_t15 t15 vss 10f

.ends flash
