* sram_wordline: boost generator, the 16 word drivers and the replica's driver
.subckt sram_wordline SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15 SELR SELB STEP CLAMP WLR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BOOST VB VDDP VSS

xboost SELB BOOST VB VDDP VSS sram_boost

* word drivers
xdriver0 SELN0 STEP WL0 VB VDDP CLAMP VSS sram_word_driver
xdriver1 SELN1 STEP WL1 VB VDDP CLAMP VSS sram_word_driver
xdriver2 SELN2 STEP WL2 VB VDDP CLAMP VSS sram_word_driver
xdriver3 SELN3 STEP WL3 VB VDDP CLAMP VSS sram_word_driver
xdriver4 SELN4 STEP WL4 VB VDDP CLAMP VSS sram_word_driver
xdriver5 SELN5 STEP WL5 VB VDDP CLAMP VSS sram_word_driver
xdriver6 SELN6 STEP WL6 VB VDDP CLAMP VSS sram_word_driver
xdriver7 SELN7 STEP WL7 VB VDDP CLAMP VSS sram_word_driver
xdriver8 SELN8 STEP WL8 VB VDDP CLAMP VSS sram_word_driver
xdriver9 SELN9 STEP WL9 VB VDDP CLAMP VSS sram_word_driver
xdriver10 SELN10 STEP WL10 VB VDDP CLAMP VSS sram_word_driver
xdriver11 SELN11 STEP WL11 VB VDDP CLAMP VSS sram_word_driver
xdriver12 SELN12 STEP WL12 VB VDDP CLAMP VSS sram_word_driver
xdriver13 SELN13 STEP WL13 VB VDDP CLAMP VSS sram_word_driver
xdriver14 SELN14 STEP WL14 VB VDDP CLAMP VSS sram_word_driver
xdriver15 SELN15 STEP WL15 VB VDDP CLAMP VSS sram_word_driver

* replica driver, far end of the VB strip
* It steps down with the rows so that it deselects from VDDP. Left boosted, the replica row is
* coupled above VB by its rising pass gate at the close while its pull-down gate dips below VSS,
* and the pull-down sees more than 1.95 V.
xdriver_replica SELR STEP WLR VB VDDP CLAMP VSS sram_word_driver
.ends sram_wordline
