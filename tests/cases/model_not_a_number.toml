# M_L with a unit inside its gds_s

# branches first: TOML takes the top-level keys before any table
branch = [
  # alpha = 1: C_c alone on GCS; the gates held by noiseless capacitors
  { block = "rb_bias", name = "c_c", a = "IN", b = "GCS", g_s = 0.0, c_f = 1e-06 },
  { block = "rb_bias", name = "c_g", a = "GCG", b = "0", g_s = 0.0, c_f = 0.001 },
  { block = "rb_bias", name = "c_cas", a = "GCAS", b = "0", g_s = 0.0, c_f = 0.001 },
  # R_L = 400 ohm
  { block = "rb_load", name = "r_outp", a = "OUTP", b = "0", g_s = 0.0025, c_f = 0.0 },
  { block = "rb_load", name = "r_outn", a = "OUTN", b = "0", g_s = 0.0025, c_f = 0.0 },
  { block = "rb_load", name = "r_bld", a = "BLD", b = "0", g_s = 0.0025, c_f = 0.0 },
]

[corner]
name = "tt"
process = "tt"
vdd_v = 1.8
temp_c = 27.0
frequency_hz = 1.0e9

# choke open
[source]
rs_ohm = 50.0
choke_h = inf
choke_dcr_ohm = 0.0
choke_rp_ohm = inf

[transistor]
m_cg = { block = "rb_cg", kind = "nfet", drain = "DCG", gate = "GCG", source = "IN", w_um = 104.4, l_um = 0.18, nf = 29, id_a = 0.0014, gm_s = 0.02, gmb_s = 0.0, gds_s = 0.0, gm_vgs_s_per_v = 0.1, cgs_f = 0.0, cgd_f = 0.0, cgb_f = 0.0, cdb_f = 0.0, csb_f = 0.0, sid_a2_per_hz = 4e-22 }
m_cgc = { block = "rb_cg", kind = "nfet", drain = "OUTP", gate = "GCAS", source = "DCG", w_um = 32.0, l_um = 0.5, nf = 4, id_a = 0.0014, gm_s = 0.006, gmb_s = 0.0, gds_s = 0.0, gm_vgs_s_per_v = 0.012, cgs_f = 0.0, cgd_f = 0.0, cgb_f = 0.0, cdb_f = 0.0, csb_f = 0.0, sid_a2_per_hz = 1e-22 }
m_cs = { block = "rb_cs", kind = "nfet", drain = "X", gate = "GCS", source = "0", w_um = 450.0, l_um = 0.18, nf = 75, id_a = 0.0028, gm_s = 0.04, gmb_s = 0.0, gds_s = 0.0, gm_vgs_s_per_v = 0.2, cgs_f = 0.0, cgd_f = 0.0, cgb_f = 0.0, cdb_f = 0.0, csb_f = 0.0, sid_a2_per_hz = 8e-22 }
m_l = { block = "rb_cs", kind = "nfet", drain = "OUTN", gate = "GCAS", source = "X", w_um = 32.0, l_um = 0.5, nf = 4, id_a = 0.0014, gm_s = 0.006, gmb_s = 0.0, gds_s = "0.136 mS", gm_vgs_s_per_v = 0.012, cgs_f = 0.0, cgd_f = 0.0, cgb_f = 0.0, cdb_f = 0.0, csb_f = 0.0, sid_a2_per_hz = 1.2e-22 }
m_b = { block = "rb_cs", kind = "nfet", drain = "BLD", gate = "GCAS", source = "X", w_um = 32.0, l_um = 0.5, nf = 4, id_a = 0.0014, gm_s = 0.006, gmb_s = 0.0, gds_s = 0.0, gm_vgs_s_per_v = 0.012, cgs_f = 0.0, cgd_f = 0.0, cgb_f = 0.0, cdb_f = 0.0, csb_f = 0.0, sid_a2_per_hz = 1.4e-22 }
