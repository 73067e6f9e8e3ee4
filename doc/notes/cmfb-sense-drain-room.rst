CMFB sense drain room at ff_hot
===============================

The standard-threshold summing diode of cmfb sat at 0.65 V at ff_hot, while the lvt sense pair sources followed their 0.4 V gates down to 0.84 V. This left the sense devices at the edge of saturation (-2 mV). The summing diode and its mirror are now nfet_01v8_lvt, and the sense devices keep at least 0.17 V of margin at ff_hot.
