Pump current 30 % low after enable
==================================

The first ``cp`` turned the pump off with its trim switches, so en cut the supply of every source group.
In a hand transient at tt with 0.5 ns up and down pulses at 125 MHz, raising en kicked the shared mirror gate (``iunit``) up by 34 mV.
The gate recovered through the 3.2 µA diode with a time constant of several hundred nanoseconds, so Icp stayed low by up to 30 % for more than 1 µs after the pump was enabled.

The sources now run whenever Iunit flows, and en acts on a pmos and an nmos switch in series between the steering switches and vcp.
While en is low, each of the two series nodes is parked on the buffer output, so current that a stray up or dn pulse steers there goes to the buffer and never to vcp.
The same transient showed no movement of ``iunit`` and a charge per cycle that is constant from the first cycle after enable.

The two series switches were later replaced by one enable gate after the joined steering switches, whose node sw is parked on the buffer output in the same way (note "Static charge from the pump's enable switches").
