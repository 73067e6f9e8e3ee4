C_AZ placement in null_int
==========================

With C_AZ from outp to inn and from outn to inp, current flowing into inp drives outn down and outp up, so v(outp) - v(outn) rises and the nulling loop through the g_AZ pair has positive feedback. C_AZ is therefore placed from each output to the input of its own side (outp to inp, outn to inn), and the amplifier is built so that raising inp lowers outp. The integration bench confirms the sign: the transimpedance from the differential input current to v(outp) - v(outn) has a phase of +90 degrees, that is -1/(s C_AZ) per side.
