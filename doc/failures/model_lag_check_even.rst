Check of the lag on an asymmetric OTA
=====================================

The model bench's check of the fitted models first compared the even part of
each model's transadmittance at -300 and +300 mV with the fitted curve's
slope at +300 mV less the lag. On the planted fault sense_device_width, in a
copy of the project with the patch, ``make views`` and ``signoff sim
signoff/gigquad.toml model_fit --corner tt`` stopped there: the halved sense
device gives the curve a large even part, whose slope is odd in the input,
so the slope at +300 mV alone differed from the even part of the model's
response, and the bench exited before its row could catch the fault.

The check now takes the curve's slope even in the input, the mean of the
slopes at -300 and +300 mV, as it takes the transadmittance. The same fault
run then passed the check within 0.001% at all four OTAs and gave an
ota_thd_db of -30.72 dB, which misses the row model_ota_thd as the fault
entry requires.

On the revised adaptive bias and the OTA drawn again for it, the same patch
in a scratch worktree, with ``make views`` and ``signoff sim
signoff/gigquad.toml model_fit --corner tt,ss_cold,ff_hot -j 3 --out
build/runs/fault_model_fit``, passed the check within 0.001% at all four
OTAs at every corner and gave an ota_thd_db of -34.37, -35.45 and
-33.31 dB at tt, ss_cold and ff_hot, all of the extracted OTA, which still
miss the row.
