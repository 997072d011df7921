| KRIVT read-data receiver, one DQ bit at 1.6 Gb/s
|
| Voltages are at the pad. Corner values are typ, slow and fast, typed in from the statistical
| model's parameters of krivt/model_bench.py at each corner on commit 54dc614, block runs on the
| slicer core's schematic (h1_step is the mean trim step over codes -16 to +16, vref_offset is
| VREF less the middle of the pad's two DC levels). slicer_offset is the
| threshold that the trained codes leave after DFE correction, from VREF.
(krivt_rx
    (Description "KRIVT time-domain slicers with a loop-unrolled one-tap DFE, statistical eye at the BER target")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0")
            (Description "AMI version of this file"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_Init returns the impulse response with h1 taken out by the DFE"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_GetWave runs the slicer and DFE bit by bit"))
        (Use_Init_Output (Usage Info) (Type Boolean) (Value False)
            (Description "AMI_GetWave applies its own DFE to the unequalised input"))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 2)
            (Description "bits before the DFE history holds real decisions"))
    )
    (Model_Specific
        (h1_trained (Usage In) (Type Boolean) (List True False) (Default True)
            (Description "take h1 from the channel's post cursor at the sampling instant, rounded to h1_step, as training does"))
        (h1 (Usage In) (Type Float) (Range 0.038 -0.2 0.2)
            (Description "V, DFE tap when h1_trained is False, half-swing at the pad"))
        (h1_step (Usage In) (Type Float) (Corner 0.00618 0.00907 0.00441)
            (Description "V, trim step that a trained h1 is rounded to"))
        (vref_offset (Usage In) (Type Float) (Corner -0.0035 0.0117 -0.0220)
            (Description "V, VREF less the middle of the pad's two DC levels"))
        (slicer_offset (Usage In) (Type Float) (Range 0.0 -0.2 0.2)
            (Description "V, slicer offset left after the trim"))
        (noise (Usage In) (Type Float) (Range 0.002 0.001 0.02)
            (Description "V rms, Gaussian noise at the pad for every decision"))
        (jitter (Usage In) (Type Float) (Range 5e-12 0.0 50e-12)
            (Description "s rms, Gaussian DQ-to-DQS jitter for every sampling instant"))
        (ber (Usage In) (Type Float) (Range 1e-12 1e-14 1e-3)
            (Description "error rate at which the eye is taken"))
        (sampling_offset (Usage In) (Type Float) (Range 0.0 -312.5e-12 312.5e-12)
            (Description "s, sampling instant after the eye centre that the receiver finds"))
        (lag_rise (Usage In) (Type Float) (Range 0.0 -100e-12 100e-12)
            (Description "s, a rising pad is held as it was this long before the sampling instant"))
        (lag_fall (Usage In) (Type Float) (Range 0.0 -100e-12 100e-12)
            (Description "s, the same for a falling pad"))
        (memory (Usage In) (Type Float) (Range 0.0 -0.2 0.2)
            (Description "part of the converter's last sample, one strobe period before, held in the next"))
        (seed (Usage In) (Type Integer) (Range 7 0 1000000)
            (Description "seed of the noise and jitter drawn in AMI_GetWave"))
        (ui (Usage Info) (Type Float) (Value 625e-12)
            (Description "s, unit interval the receiver is built for (the model takes the simulator bit time)"))
        (eye_height (Usage Out) (Type Float) (Value 0.0)
            (Description "V, eye height at the BER target about the threshold, at the sampling instant"))
        (eye_width (Usage Out) (Type Float) (Value 0.0)
            (Description "UI, open width at the BER target"))
        (h1_applied (Usage Out) (Type Float) (Value 0.0)
            (Description "V, DFE tap applied"))
        (sampling_time (Usage Out) (Type Float) (Value 0.0)
            (Description "s, sampling instant after the start of the impulse response"))
    )
)
