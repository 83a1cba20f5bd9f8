Static charge from the pump's enable switches
=============================================

The up and dn steering switches of ``cp`` (MPUP and MNDN) meet at one node, sw, and a single enable transmission gate joins sw to vcp.
The gate is MPE (pmos, 16 µm, well on sw) and MNE (nmos, 8 µm, vcp on its inner diffusions).
While en is low, sw is parked on the buffer output vbuf by MNSP and MPSP.
The replica branch joins its two switch copies (MPRW and MNRW) directly at rep, with no enable devices, so rep stands for sw when the enable gate carries no current.

Cause
-----

The first pump had an enable switch in series with each steering switch (MPUE 4 µm to upx, MNDE 2 µm to dnx), while the off branches to the buffer and the replica branch had none.
The nodes between the steering and enable switches charged on every pulse, so the drains of the up and dn sources moved by different amounts.
In the review of the loop at every corner (design review, T14), with the extracted detector and pump, ref and div aligned and vcp held at 0.459 V, upx rose 136 mV above vcp during a pulse and the net charge was +2.73 fC a cycle, changing sign over vctrl.
The loop cancelled it with a static offset at the detector of -48.8 ps at tt (bench spur, ``runs/spur.txt``), which the model does not carry.

Fix
---

The two enable switches were replaced by one gate after the joined steering switches.
Its widths are four times those of the old enable switches, because the gate now carries the whole pump current and its drop sits between the source's drain and the replica's.
The review found that removing the enable switches alone raises the standby leakage to 1.10 nA, over the 1 nA limit.
The replica lost its own enable copies (MPRE and MNRE), so that both branches keep the same devices between the sources and the node that the replica amplifier holds at vcp.

Figures
-------

Every figure below is from ``runs/pump_charge.txt`` and from the extracted detector and pump, with the other blocks as schematics.
The aligned charge comes from bench ``charge``, which holds vcp with a source and integrates the charge into the pump's vcp pin over six cycles at nominal trim 7.
The previous pump was run with the same bench in a copy of its commit.

===================================================  ========  ========  ========
Figure                                               tt        slow      fast
===================================================  ========  ========  ========
Aligned charge at vcp 0.40 V (fC a cycle)            +0.24     +0.88     +0.10
Aligned charge at vcp 0.575 V (fC a cycle)           +0.82     +1.27     +0.59
Aligned charge at vcp 0.75 V (fC a cycle)            +1.16     +1.43     +1.07
Previous pump, aligned charge at 0.40 V (fC)         +2.68     +3.82     +2.19
Previous pump, aligned charge at 0.575 V (fC)        +1.90     +2.06     +1.77
Previous pump, aligned charge at 0.75 V (fC)         -0.16     -0.01     +0.09
Up/down mismatch, worst of 20 samples (%)            1.005     0.965     1.063
Up/down mismatch, nominal (%)                        0.196     0.308     0.148
Largest trim step error (units)                      0.0125
Standby leakage onto vctrl, 125 °C (nA)                                  0.736
===================================================  ========  ========  ========

The schematic gives +0.28, +0.74 and +0.96 fC at tt at the same three points.
The largest charge is 2.3 to 2.7 times smaller than before, and it keeps one sign over vcp, but it is not constant.
It rises with vcp by 0.55 to 0.97 fC between 0.40 and 0.75 V, so a model that carries it as one number per corner will miss up to about half a femtocoulomb at the ends of the window.
The review's run reported 0.45, 1.0 and 1.1 fC at tt, slow and fast, nearly constant over vctrl, and bench ``charge`` does not confirm that flatness.

In lock (bench ``spur``, same record) the static offset at the detector falls to -13.2, -16.4 and -8.3 ps at tt, slow and fast, with an aligned charge of +0.77, +0.85 and +0.50 fC at each corner's own lock point and trim code.
At slow the CI run of the previous pump gave -80.4 ps for +3.15 fC.
The reference spur is -137.7, -136.2 and -138.8 dBc.
The lock and model benches have not been run with this pump, so the correction ratio and model_error_pct have no new figure yet.
