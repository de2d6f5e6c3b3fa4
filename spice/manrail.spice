* Manrail top level

* analog blocks with both loops open
.subckt manrail_analog VIN VSS VOUT VSNS VREF FB VS3 BIAS_EN BIAS_EN_N CORE_EN CORE_EN_N HOLD HOLD_N START START_N
xbias VIN VSS VOUT BIAS_EN BIAS_EN_N IFIX IUP IDN IC2 IAMP manrail_bias
xvset VIN VSS VREF FB VS3 IAMP BIAS_EN BIAS_EN_N manrail_vset
xcore VIN VSS VOUT VSNS VS3 IFIX IUP IDN IC2 CORE_EN CORE_EN_N HOLD HOLD_N START START_N manrail_core
.ends manrail_analog

* regulator with its sequencer, loops closed
.subckt manrail VIN VSS VOUT VREF EN CLK READY
xseq VIN VSS EN CLK BIAS_EN BIAS_EN_N CORE_EN CORE_EN_N HOLD HOLD_N START START_N READY manrail_seq
xanalog VIN VSS VOUT VOUT VREF VS3 VS3 BIAS_EN BIAS_EN_N CORE_EN CORE_EN_N HOLD HOLD_N START START_N manrail_analog
.ends manrail
