Pump leakage at 125 C
=====================

At ss (125 C) the first pump showed 8% UP/DN mismatch at code 1 and 83 nA flowing into out with the pump idle. The mismatch came from the unused bits: their lvt sources, held off at the gate, still leaked through the steering switches. The idle current came from the hold divider's lvt rail switches (24 and 16 fins at 20 nm), which leak 4.7 and 1.8 nA a fin at 125 C. At 250 MHz, 83 nA is 0.33 fC each reference cycle, a third of the spur budget.

Fix: rvt unit sources (and with them the reference, replica and tails that mirror them), and each hold rail switch as a stack of two rvt devices at 40 nm. The idle current at ss fell to 14 nA and the code 1 mismatch to about 1% (DC operating points at ss).
