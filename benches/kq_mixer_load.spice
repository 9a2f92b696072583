* kudu-quad output load: one mixer switch gate and 20 fF of wire on each output
* Include after the outputs out_i_p, out_q_p, out_i_n, out_q_n and the ground net vss exist.
xli_p vss out_i_p vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=6.08p ps=48.84u pd=43.04u
xlq_p vss out_q_p vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=6.08p ps=48.84u pd=43.04u
xli_n vss out_i_n vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=6.08p ps=48.84u pd=43.04u
xlq_n vss out_q_n vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=6.08p ps=48.84u pd=43.04u
cwi_p out_i_p vss 20f
cwq_p out_q_p vss 20f
cwi_n out_i_n vss 20f
cwq_n out_q_n vss 20f
