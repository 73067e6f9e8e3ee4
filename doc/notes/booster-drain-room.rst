Booster pair drain room at ff_hot
=================================

The booster pair sources sit at about 0.97 V at ff_hot, while the standard-threshold nMOS cascode needed its gate at 0.89 V. That left the booster input device 17 mV of margin. The fold cascodes are nfet_01v8_lvt, which brings their gate down to 0.77 V at ff_hot and gives the booster 0.14 V of margin.
