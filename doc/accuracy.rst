Accuracy of the dynamic benches
===============================

``make reltol`` (``python3 -m gelhold.accuracy``) reruns each dynamic bench once at tt with
reltol ten times tighter (1e-5 against the configuration's 1e-4, method gear in both) and
compares every figure it prints. A figure must move less than 1 dB (figures in dB) or 10 %.
This runs outside CI. The table below is the run of 2026-12-20 at 21:55 UTC, copied from
build/reltol.md.

The make target exits with a failure, because three figures are marked as moved:

- ``offset_mv`` is the offset of the nominal circuit, without mismatch, so both figures are
  numerical zeros (3.6e-10 and -3.6e-11 mV). The offset row's own figures come from 30
  mismatch samples and were not rerun.
- the offset record's ``cm_drift_mv`` went from 0.12 uV to 1.4 uV, both at the numerical
  floor and three decades under the 1 mV that its row allows.
- ``sndr_db`` sits at about 101 dB, where the 64-point record's floor is set by the
  simulator's own error. No row uses it.

Every figure that a row judges at tt moved by less than 1 %, and sfdr_db by 0.04 dB.

::

   | bench | figure | reltol 1e-4 | reltol 1e-5 | moved |
   |---|---|---|---|---|
   | function | held_error_uv | 1381.8 | 1380.4 | no |
   | function | cm_drift_mv | 0.058492 | 0.05802 | no |
   | sfdr | sfdr_db | 102.84 | 102.8 | no |
   | sfdr | sndr_db | 101.12 | 102.72 | yes |
   | sfdr | spur_bin | 23 | 23 | no |
   | sfdr | x_min_mv | 50.388 | 50.437 | no |
   | sfdr | cm_drift_mv | 0.026221 | 0.025146 | no |
   | settle | settle_vcm_uv | 3.0742 | 3.0804 | no |
   | settle | settle_vcm50_uv | 3.6357 | 3.6443 | no |
   | settle | settle_error_uv | 3.6357 | 3.6443 | no |
   | settle | cm_drift_mv | 0.0096146 | 0.0091099 | no |
   | startup | cmfb_end_v | 0.42567 | 0.42567 | no |
   | startup | boost_top | 1.8771 | 1.8771 | no |
   | startup | boost_in | 0.75 | 0.75 | no |
   | startup | supply_end | 1.2 | 1.2 | no |
   | startup | boost_ratio | 0.93923 | 0.93925 | no |
   | startup | startup_cycles | 20 | 20 | no |
   | startup | final_error_mv | 0.093605 | 0.09361 | no |
   | startup | final_cm_error_mv | 1.0392 | 1.0345 | no |
   | offset | offset_mv | 3.5617e-10 | -3.5913e-11 | yes |
   | offset | cm_drift_mv | 0.0001223 | 0.0014439 | yes |
   | power | power_mw | 0.54799 | 0.54798 | no |
