* Mbarel loop model

* Fitted values arrive as parameters from benches/model.py. Devices are
* N instances of the modules in model/mbarel.va.

.subckt mbarel_model VIN VSS VREF VOUT VSNS
NEA VIN VSS VREF VFB VG model_ea
NNLC VIN VSS VREF VFB VSNS VG model_nlc
NPASS VIN VG VOUT model_pass
NDIV VSNS VFB VSS model_div
NCC VG VOUT model_cc
NCOUT VOUT VSS model_cout
.ends mbarel_model

* correction circuit alone, for its block fit
.subckt mbarel_model_nlc VIN VSS VREF VFB VSNS VG
NNLC VIN VSS VREF VFB VSNS VG model_nlc
.ends mbarel_model_nlc

.model model_ea mbarel_ea itail={ea_itail} adapt={ea_adapt} rout={ea_rout}
+ slew_tau={ea_slew_tau} slew_power={ea_slew_power}
+ pass_is={pass_is} pass_vth={pass_vth} pass_n={pass_n}
.model model_pass mbarel_pass pass_is={pass_is} pass_vth={pass_vth} pass_n={pass_n}
+ cgs={pass_cgs} cgd={pass_cgd}
.model model_div mbarel_div rtop={div_rtop} rbottom={div_rbottom} cff={div_cff} cfb={div_cfb}
.model model_cc mbarel_cap c={ea_cc}
.model model_cout mbarel_cap c={cout}
.model model_nlc mbarel_nlc beta={div_beta}
+ servo_tau={servo_tau} servo_width={servo_width} servo_range={servo_range}
+ sink_level={sink_level} sink_width={sink_width} sink_threshold={sink_threshold}
+ sink_level_tau={sink_level_tau} sink_kcs={sink_kcs} sink_tau={sink_tau} sink_fall={sink_fall} sink_knee={sink_knee}
+ source_level={source_level} source_width={source_width} source_threshold={source_threshold}
+ source_level_tau={source_level_tau} source_kcs={source_kcs} source_tau={source_tau} source_fall={source_fall} source_knee={source_knee}
+ sink_out_is={sink_out_is} sink_out_vth={sink_out_vth} sink_out_n={sink_out_n} sink_ratio={sink_ratio}
+ sink_bleed={sink_bleed} sink_bleed_knee={sink_bleed_knee} sink_rest={sink_rest} sink_cz={sink_cz}
+ source_out_is={source_out_is} source_out_vth={source_out_vth} source_out_n={source_out_n} source_ratio={source_ratio}
+ source_bleed={source_bleed} source_bleed_knee={source_bleed_knee} source_rest={source_rest} source_cz={source_cz}
+ pass_is={pass_is} pass_vth={pass_vth} pass_n={pass_n}
