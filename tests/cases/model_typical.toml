# A plausible tt operating point, rounded from the schematic at tt

# branches first: TOML takes the top-level keys before any table
branch = [
  { block = "rb_bias", name = "c_c", a = "IN", b = "GCS", g_s = 0.0, c_f = 1.21e-11 },
  { block = "rb_bias", name = "r_bs", a = "GCS", b = "VBS", g_s = 2.5e-05, c_f = 0.0 },
  { block = "rb_bias", name = "r_bg", a = "GCG", b = "VBN", g_s = 5.4e-05, c_f = 0.0 },
  { block = "rb_bias", name = "c_g", a = "GCG", b = "0", g_s = 0.0, c_f = 1.08e-11 },
  { block = "rb_bias", name = "r_bc", a = "GCAS", b = "VBC", g_s = 0.000107, c_f = 0.0 },
  { block = "rb_bias", name = "c_cas", a = "GCAS", b = "0", g_s = 0.0, c_f = 5.4e-12 },
  { block = "rb_cg", name = "c_d", a = "DCG", b = "0", g_s = 0.0, c_f = 1e-13 },
  { block = "rb_load", name = "r_outp", a = "OUTP", b = "0", g_s = 0.00247, c_f = 0.0 },
  { block = "rb_load", name = "r_outn", a = "OUTN", b = "0", g_s = 0.00247, c_f = 0.0 },
  { block = "rb_load", name = "r_bld", a = "BLD", b = "0", g_s = 0.00247, c_f = 0.0 },
  { block = "mixer", name = "outp", a = "OUTP", b = "0", g_s = 0.0, c_f = 1.5e-13 },
  { block = "mixer", name = "outn", a = "OUTN", b = "0", g_s = 0.0, c_f = 1.5e-13 },
  { block = "mixer", name = "bld", a = "BLD", b = "0", g_s = 0.0, c_f = 1.5e-13 },
  { block = "wiring", name = "in", a = "IN", b = "0", g_s = 0.0, c_f = 6e-14 },
  { block = "wiring", name = "gcs", a = "GCS", b = "0", g_s = 0.0, c_f = 1.5e-14 },
  { block = "wiring", name = "x", a = "X", b = "0", g_s = 0.0, c_f = 1.5e-14 },
  { block = "wiring", name = "dcg", a = "DCG", b = "0", g_s = 0.0, c_f = 1.5e-14 },
  { block = "wiring", name = "outp", a = "OUTP", b = "0", g_s = 0.0, c_f = 2.5e-14 },
  { block = "wiring", name = "outn", a = "OUTN", b = "0", g_s = 0.0, c_f = 2.5e-14 },
  { block = "wiring", name = "bld", a = "BLD", b = "0", g_s = 0.0, c_f = 2.5e-14 },
  { block = "wiring", name = "outp_outn", a = "OUTP", b = "OUTN", g_s = 0.0, c_f = -3e-16 },
  { block = "rb_mirror", name = "vbn", a = "VBN", b = "0", g_s = 0.00245, c_f = 1e-12, noise_a2_per_hz = 4e-23 },
  { block = "rb_mirror", name = "vbc", a = "VBC", b = "0", g_s = 0.001, c_f = 5e-13, noise_a2_per_hz = 2e-23 },
  { block = "rb_mirror", name = "vbs", a = "VBS", b = "0", g_s = 0.0024, c_f = 1e-12, noise_a2_per_hz = 5e-23 },
]

[corner]
name = "tt"
process = "tt"
vdd_v = 1.8
temp_c = 27.0
frequency_hz = 1.0e9

[source]
rs_ohm = 50.0
choke_h = 4.7e-07
choke_dcr_ohm = 2.0
choke_rp_ohm = 8860.0

[transistor]
m_cg = { block = "rb_cg", kind = "nfet", drain = "DCG", gate = "GCG", source = "IN", w_um = 104.4, l_um = 0.18, nf = 29, id_a = 0.0014, gm_s = 0.0176, gmb_s = 0.0037, gds_s = 0.00075, gm_vgs_s_per_v = 0.08, cgs_f = 1e-13, cgd_f = 2.6e-14, cgb_f = 2.3e-14, cdb_f = 3.8e-14, csb_f = 4.6e-14, sid_a2_per_hz = 5.3e-22 }
m_cgc = { block = "rb_cg", kind = "nfet", drain = "OUTP", gate = "GCAS", source = "DCG", w_um = 32.0, l_um = 0.5, nf = 4, id_a = 0.0014, gm_s = 0.0058, gmb_s = 0.00103, gds_s = 0.00013, gm_vgs_s_per_v = 0.012, cgs_f = 9.6e-14, cgd_f = 8e-15, cgb_f = 4.1e-15, cdb_f = 8e-15, csb_f = 1.44e-14, sid_a2_per_hz = 2e-22 }
m_cs = { block = "rb_cs", kind = "nfet", drain = "X", gate = "GCS", source = "0", w_um = 450.0, l_um = 0.18, nf = 75, id_a = 0.00285, gm_s = 0.0457, gmb_s = 0.0097, gds_s = 0.0017, gm_vgs_s_per_v = 0.2, cgs_f = 4.1e-13, cgd_f = 1.11e-13, cgb_f = 1.03e-13, cdb_f = 1.6e-13, csb_f = 1.97e-13, sid_a2_per_hz = 1.37e-21 }
m_l = { block = "rb_cs", kind = "nfet", drain = "OUTN", gate = "GCAS", source = "X", w_um = 32.0, l_um = 0.5, nf = 4, id_a = 0.00143, gm_s = 0.0058, gmb_s = 0.00104, gds_s = 0.000136, gm_vgs_s_per_v = 0.012, cgs_f = 9.6e-14, cgd_f = 8e-15, cgb_f = 4e-15, cdb_f = 8.1e-15, csb_f = 1.45e-14, sid_a2_per_hz = 2e-22 }
m_b = { block = "rb_cs", kind = "nfet", drain = "BLD", gate = "GCAS", source = "X", w_um = 32.0, l_um = 0.5, nf = 4, id_a = 0.00143, gm_s = 0.0058, gmb_s = 0.00104, gds_s = 0.000136, gm_vgs_s_per_v = 0.012, cgs_f = 9.6e-14, cgd_f = 8e-15, cgb_f = 4e-15, cdb_f = 8.1e-15, csb_f = 1.45e-14, sid_a2_per_hz = 2e-22 }
m_g = { block = "rb_mirror", kind = "nfet", drain = "0", gate = "0", source = "0", w_um = 14.4, l_um = 0.18, nf = 4, id_a = 0.000198, gm_s = 0.00245, gm_vgs_s_per_v = 0.03 }
m_s = { block = "rb_mirror", kind = "nfet", drain = "0", gate = "0", source = "0", w_um = 24.0, l_um = 0.18, nf = 4, id_a = 0.000149, gm_s = 0.0024, gm_vgs_s_per_v = 0.035 }
m_pg = { block = "rb_mirror", kind = "pfet", drain = "0", gate = "0", source = "0", w_um = 640.0, l_um = 0.5, nf = 8, id_a = 0.000198, gm_s = 0.0032, gm_vgs_s_per_v = 0.05 }
m_ps = { block = "rb_mirror", kind = "pfet", drain = "0", gate = "0", source = "0", w_um = 480.0, l_um = 0.5, nf = 6, id_a = 0.000149, gm_s = 0.0024, gm_vgs_s_per_v = 0.04 }
m_pd = { block = "rb_mirror", kind = "pfet", drain = "0", gate = "0", source = "0", w_um = 320.0, l_um = 0.5, nf = 4, id_a = 9.9e-05, gm_s = 0.0016, gm_vgs_s_per_v = 0.025 }
m_n = { block = "rb_mirror", kind = "nfet", drain = "0", gate = "0", source = "0", w_um = 7.2, l_um = 0.18, nf = 2, id_a = 9.9e-05, gm_s = 0.00123, gm_vgs_s_per_v = 0.015 }
m_r = { block = "rb_mirror", kind = "nfet", drain = "0", gate = "0", source = "0", w_um = 7.2, l_um = 0.18, nf = 2, id_a = 9.9e-05, gm_s = 0.00123, gm_vgs_s_per_v = 0.015 }
