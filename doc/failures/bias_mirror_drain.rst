Bias currents high from mirror drain voltages
=============================================

With 2 um NMOS reference devices, the IREF mirror gave 21.4 uA instead of 20 uA
at tt and 22.1 uA at ff_hot, because the mirror output sits on the PMOS diode
at 0.7 to 0.9 V while the input diode sits near 0.4 V. The PMOS legs add their
own error at 0.5 um length, so IBD read 11.1 uA at tt.

The reference pair is now 4 um long, which brings the mirror within 5%. The
PMOS legs were kept at 0.5 um to hold the load on PB low at enable, so IBD still
reads 10.1 to 11.1 uA over the corners.
