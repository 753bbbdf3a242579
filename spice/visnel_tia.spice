* visnel_tia: the drawn core, OTA with its feedback network

* ota_out and tia_out are joined outside the cell by a metal strap, so the
* transimpedance loop can still be broken after extraction.
.subckt visnel_tia vdda vssa iin vcm ota_out tia_out en_amp fb_short track ib ib_hold
xota vdda vssa vcm iin ota_out en_amp track ib ib_hold visnel_ota
xfeedback iin tia_out fb_short vssa visnel_feedback
.ends visnel_tia
