# A small mixer device list for the layout tests: the real topology with fewer units

proc layout_case_devices {} {
    set list {}
    foreach {name model pins w l group} {
        MR1a nfet_01v8 {QS1 GRF1 SR1 VSS} 5 0.15 rfpair
        MR1b nfet_01v8 {QS1 GRF1 SR1 VSS} 5 0.15 rfpair
        MR1c nfet_01v8 {QS1 GRF1 SR1 VSS} 5 0.15 rfpair
        MR1d nfet_01v8 {QS1 GRF1 SR1 VSS} 5 0.15 rfpair
        MR2a nfet_01v8 {QS2 GRF2 SR2 VSS} 5 0.15 rfpair
        MR2b nfet_01v8 {QS2 GRF2 SR2 VSS} 5 0.15 rfpair
        MR2c nfet_01v8 {QS2 GRF2 SR2 VSS} 5 0.15 rfpair
        MR2d nfet_01v8 {QS2 GRF2 SR2 VSS} 5 0.15 rfpair
        RS1a res_high_po_5p73 {SR1 VSS VSS} 5.73 0.75 rdeg
        RS1b res_high_po_5p73 {SR1 VSS VSS} 5.73 0.75 rdeg
        RS2a res_high_po_5p73 {SR2 VSS VSS} 5.73 0.75 rdeg
        RS2b res_high_po_5p73 {SR2 VSS VSS} 5.73 0.75 rdeg
        MQ1a nfet_01v8 {IFP GLP QS1 VSS} 5 0.15 quad
        MQ1b nfet_01v8 {IFP GLP QS1 VSS} 5 0.15 quad
        MQ2a nfet_01v8 {IFN GLN QS1 VSS} 5 0.15 quad
        MQ2b nfet_01v8 {IFN GLN QS1 VSS} 5 0.15 quad
        MQ3a nfet_01v8 {IFP GLN QS2 VSS} 5 0.15 quad
        MQ3b nfet_01v8 {IFP GLN QS2 VSS} 5 0.15 quad
        MQ4a nfet_01v8 {IFN GLP QS2 VSS} 5 0.15 quad
        MQ4b nfet_01v8 {IFN GLP QS2 VSS} 5 0.15 quad
        RD1 res_high_po_1p41 {VDD IFP VSS} 1.41 2.85 rload
        RD2 res_high_po_1p41 {VDD IFN VSS} 1.41 2.85 rload
        CIF1 cap_mim_m3_1 {IFP VSS} 12 12 cif
        CIF2 cap_mim_m3_1 {IFN VSS} 12 12 cif
        CR1 cap_mim_m3_1 {RFP GRF1} 15 15 crf
        CR2 cap_mim_m3_1 {RFN GRF2} 15 15 crf
        RB1 res_high_po_0p35 {VBRF GRF1 VSS} 0.35 10.09 rbrf
        RB2 res_high_po_0p35 {VBRF GRF2 VSS} 0.35 10.09 rbrf
        CL1 cap_mim_m3_1 {LOP GLP} 12 12 clo
        CL2 cap_mim_m3_1 {LON GLN} 12 12 clo
        RL1 res_high_po_0p35 {VBLO GLP VSS} 0.35 10.09 rblo
        RL2 res_high_po_0p35 {VBLO GLN VSS} 0.35 10.09 rblo
        RV1 res_high_po_0p35 {VDD VBLO VSS} 0.35 12.4 rdiv
        RV2a res_high_po_0p35 {VBLO RV2_1 VSS} 0.35 12.69 rdiv
        RV2b res_high_po_0p35 {RV2_1 VSS VSS} 0.35 12.69 rdiv
        MB1 nfet_01v8 {VN VN VSS VSS} 4 1 refn
        MB2a nfet_01v8 {VP VN SB VSS} 4 1 refn
        MB2b nfet_01v8 {VP VN SB VSS} 4 1 refn
        MS1 nfet_01v8 {VP SU VSS VSS} 0.42 1 refn
        MS2 nfet_01v8 {SU VN VSS VSS} 1 1 refn
        RREF res_high_po_0p69 {SB VSS VSS} 0.69 7.21 rref
        MB3 pfet_01v8 {VN VP VDD VDD} 8 1 refp
        MB4 pfet_01v8 {VP VP VDD VDD} 8 1 refp
        MS3 pfet_01v8 {SU VSS VDD VDD} 0.42 8 refp
        MB5a pfet_01v8 {VBRF VP VDD VDD} 8 1 refp
        MB5b pfet_01v8 {VBRF VP VDD VDD} 8 1 refp
        MREP nfet_01v8 {VBRF VBRF SREP VSS} 5 0.15 replica
        RREP res_high_po_5p73 {SREP VSS VSS} 5.73 0.75 replica
        CB cap_mim_m3_1 {VBRF VSS} 8 8 cdec
        MP1a pfet_01v8 {IFP CMG VDD VDD} 5 0.5 csrc
        MP1b pfet_01v8 {IFP CMG VDD VDD} 5 0.5 csrc
        MP2a pfet_01v8 {IFN CMG VDD VDD} 5 0.5 csrc
        MP2b pfet_01v8 {IFN CMG VDD VDD} 5 0.5 csrc
        MA1 nfet_01v8 {CMD CMS CMT VSS} 4 1 cmpair
        MA2 nfet_01v8 {CMG CMR CMT VSS} 4 1 cmpair
        MA3 pfet_01v8 {CMD CMD VDD VDD} 4 1 cmload
        MA4 pfet_01v8 {CMG CMD VDD VDD} 4 1 cmload
        MA5 nfet_01v8 {CMT VN VSS VSS} 4 1 cmtail
        RC1 res_high_po_0p35 {IFP CMS VSS} 0.35 10.0 rsense
        RC2 res_high_po_0p35 {IFN CMS VSS} 0.35 10.0 rsense
        RM1 res_high_po_0p35 {VDD CMR VSS} 0.35 8.0 rcm
        RM2 res_high_po_0p35 {CMR VSS VSS} 0.35 12.0 rcm
        CC1 cap_mim_m3_1 {CMG IFP} 14 14 ccomp
        CC2 cap_mim_m3_1 {CMG IFN} 14 14 ccomp
        MI1a nfet_01v8 {RFP GI1 SI1 VSS} 5 0.15 s2dpair
        MI2a nfet_01v8 {RFN GI2 SI2 VSS} 5 0.15 s2dpair
        RI1a res_high_po_5p73 {SI1 TI VSS} 5.73 0.58 rs2d
        RI2a res_high_po_5p73 {SI2 TI VSS} 5.73 0.58 rs2d
        MITa nfet_01v8 {TI VN VSS VSS} 4 1 s2dtail
        MITb nfet_01v8 {TI VN VSS VSS} 4 1 s2dtail
        MITc nfet_01v8 {TI VN VSS VSS} 4 1 s2dtail
        MITd nfet_01v8 {TI VN VSS VSS} 4 1 s2dtail
        RDI1 res_high_po_1p41 {VDD RFP VSS} 1.41 4.8 rs2dload
        RDI2 res_high_po_1p41 {VDD RFN VSS} 1.41 4.8 rs2dload
        CI1 cap_mim_m3_1 {GI1 RF} 15 15 cs2d
        CI2 cap_mim_m3_1 {GI2 VSS} 15 15 cs2d
        RGI1 res_high_po_0p35 {VBS GI1 VSS} 0.35 10.09 rbs2d
        RGI2 res_high_po_0p35 {VBS GI2 VSS} 0.35 10.09 rbs2d
        CBS cap_mim_m3_1 {VBS VSS} 8 8 cdec
        MO1a nfet_01v8 {DO IFP TO VSS} 4 0.15 d2spair
        MO2a nfet_01v8 {IFO IFN TO VSS} 4 0.15 d2spair
        MO3 pfet_01v8 {DO DO VDD VDD} 4 0.5 d2sload
        MO4 pfet_01v8 {IFO DO VDD VDD} 4 0.5 d2sload
        MOTa nfet_01v8 {TO VN VSS VSS} 4 1 d2stail
        MOTb nfet_01v8 {TO VN VSS VSS} 4 1 d2stail
    } {
        lappend list [dict create name $name model $model pins $pins w $w l $l group $group]
    }
    return $list
}

# The same list with one field of one device changed
proc layout_case_with {name key value} {
    lmap device [layout_case_devices] {
        if {[dict get $device name] eq $name} {
            dict set device $key $value
        }
        set device
    }
}
