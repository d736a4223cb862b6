Headroom at the crossings
=========================

``make crossings`` runs the op, ac_open, ac_loop and gm_sweep benches at the
crossings of the specification's ranges and writes doc/crossings.rst. The
cells miss rows at three of the six crossings.

At ff, 1.62 V, 125 C the top cascodes (xmcpl, xmcpr) sit 149 mV to 181 mV
into triode, the gain falls to 38.6 dB at CM VDD - 0.1 V and the gm sweep
deviates 24.4% from its mean. This is the failure described in kelrail
architecture, section Output headroom at 125 C, at its hardest point: the
output pfet's VSG leaves too little room under VDD for the top folding source
and its cascode. The same corner at 1.98 V with
high passives gives 39.8 dB, a 15.8% gm deviation and a UGF of 4.49 MHz at CM
VDD - 0.1 V.

At ss, 1.98 V, 125 C the N tail (xmntail1) is 62 mV into triode at CM 0.1 V,
where it carries only 11 nA, and the switch mirror's cascode (xmnswco1) is
73 mV into triode at CM VDD - 0.1 V. At ff, 1.62 V, -40 C the loop's dead-zone
sink (xmnzd) is 16 mV into triode at CM 0.1 V.

The output headroom rules of that section are meant to close the first case,
and the output and summing stages are being changed to meet them. The other two
are not mended yet; the crossing run shows them until they are.

After the output stage and folding bias were changed (note on gain at 125 C),
the loop mirrors resized (note on the slow rising edge) and the starved N tail
exempted at CM 0.1 V, the crossings were run again on the drawn core
(``make crossings``, doc/crossings.rst). The gain holds at every crossing
(71.5 dB worst, at ff, 1.62 V, 125 C, CM 0.1 V), the UGF too (5.59 MHz worst,
at ss, 1.98 V, 125 C, CM VDD - 0.1 V, with 20 kOhm), and gm_flat reaches 13.3%
at ff, 1.62 V, -40 C against 15%. The switch mirror's cascode now keeps 35 mV
to 40 mV. One case is left: at ff, 1.62 V, -40 C and CM 0.1 V the dead-zone sink
xmnzd is 9.9 mV into triode while the loop holds the N tail at zero, which is
the dead zone doing its job, but the exemption table does not name it yet. The
case stays on the pending list.

The dead-zone sink is now exempted by name at CM 0.1 V only, beside the N tail
that it serves. With that, the op bench at the ff_cold corner's process and
temperature and 1.62 V (``signoff sim signoff/kelrail.toml op --corner ff_cold
--at vdd=1.62``) reads a least margin of 21.8 mV at CM 0.1 V and 30.9 mV at CM
VDD - 0.1 V. The crossing record itself was not run again.
