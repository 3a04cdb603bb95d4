| Dobbit DQ transmitter, IBIS-AMI parameters of build/ami/libdobbit_ami.so
(dobbit_tx
    (Description "Dobbit DQ transmitter: segmented SST driver of 200 ohm legs whose boost pairs switch on at every data edge and are released after the boost width of the release code, on the block figures of the link model")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.1")
            (Description "IBIS-AMI version of this file"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_Init filters the impulse response by the linear part of the boost"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_GetWave applies the driver's boost to the stimulus edge by edge"))
    )
    (Model_Specific
        (params_file (Usage In) (Type String) (Value "params.txt")
            (Description "Block figures of one corner as the link model reads them; a relative name is taken from the folder of the shared library"))
        (pullup_code (Usage In) (Type Integer) (Range 31 0 63)
            (Description "Pull-up trim code of every leg, as zq_cal sets it; 31 is the code it found at tt_25c_1v80"))
        (pulldown_code (Usage In) (Type Integer) (Range 29 0 63)
            (Description "Pull-down trim code of every leg, as zq_cal sets it; 29 is the code it found at tt_25c_1v80"))
        (release_code (Usage In) (Type Integer) (Range 0 0 7)
            (Description "Boost release code, as rel_cal sets it, which selects the boost width; rel_cal picked 0 at tt_25c_1v80"))
        (boost_pairs (Usage In) (Type Integer) (Range 4 0 4)
            (Description "Boost pairs enabled, all four in the trained link; 0 turns the boost off"))
    )
)
