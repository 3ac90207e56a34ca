* chain8: written by benches/write_chain8.py (seed 8), do not edit
* ----------------------------------------------------------------------------
* chain8.sp    vudra_chain8 over the operand set with skewed inputs
* ----------------------------------------------------------------------------

* Each operand goes valid with every rail delayed by up to 2 ns, and ACK
* rises 23 ns after the operand starts. The inputs return with new skews
* 25 ns after the start, and ACK falls at 48 ns. The carries are read
* by benches/chain8_count.py from chain8.data and the schedule echoed below.

.option klu

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* reset and acknowledge
vreset_b reset_b 0 pwl(0 0
+ 2n 0 2.2n {vdd})
vack ack 0 pwl(0 0
+ 28n 0 28.2n {vdd}
+ 53n {vdd} 53.2n 0
+ 78n 0 78.2n {vdd}
+ 103n {vdd} 103.2n 0
+ 128n 0 128.2n {vdd}
+ 153n {vdd} 153.2n 0
+ 178n 0 178.2n {vdd}
+ 203n {vdd} 203.2n 0
+ 228n 0 228.2n {vdd}
+ 253n {vdd} 253.2n 0
+ 278n 0 278.2n {vdd}
+ 303n {vdd} 303.2n 0
+ 328n 0 328.2n {vdd}
+ 353n {vdd} 353.2n 0
+ 378n 0 378.2n {vdd}
+ 403n {vdd} 403.2n 0
+ 428n 0 428.2n {vdd}
+ 453n {vdd} 453.2n 0
+ 478n 0 478.2n {vdd}
+ 503n {vdd} 503.2n 0
+ 528n 0 528.2n {vdd}
+ 553n {vdd} 553.2n 0
+ 578n 0 578.2n {vdd}
+ 603n {vdd} 603.2n 0
+ 628n 0 628.2n {vdd}
+ 653n {vdd} 653.2n 0
+ 678n 0 678.2n {vdd}
+ 703n {vdd} 703.2n 0
+ 728n 0 728.2n {vdd}
+ 753n {vdd} 753.2n 0
+ 778n 0 778.2n {vdd}
+ 803n {vdd} 803.2n 0)

* input rails
va_f_0 a_f_0 0 pwl(0 0
+ 5.453n 0 5.653n {vdd}
+ 31.925n {vdd} 32.125n 0
+ 105.754n 0 105.954n {vdd}
+ 131.669n {vdd} 131.869n 0
+ 155.773n 0 155.973n {vdd}
+ 181.147n {vdd} 181.347n 0
+ 256.567n 0 256.767n {vdd}
+ 280.592n {vdd} 280.792n 0
+ 356.307n 0 356.507n {vdd}
+ 380.732n {vdd} 380.932n 0
+ 505.472n 0 505.672n {vdd}
+ 530.73n {vdd} 530.93n 0
+ 605.001n 0 605.201n {vdd}
+ 631.961n {vdd} 632.161n 0
+ 656.402n 0 656.602n {vdd}
+ 680.378n {vdd} 680.578n 0
+ 755.671n 0 755.871n {vdd}
+ 780.769n {vdd} 780.969n 0)
va_f_1 a_f_1 0 pwl(0 0
+ 5.253n 0 5.453n {vdd}
+ 31.41n {vdd} 31.61n 0
+ 56.892n 0 57.092n {vdd}
+ 80.977n {vdd} 81.177n 0
+ 106.783n 0 106.983n {vdd}
+ 130.351n {vdd} 130.551n 0
+ 256.691n 0 256.891n {vdd}
+ 280.391n {vdd} 280.591n 0
+ 356.657n 0 356.857n {vdd}
+ 381.63n {vdd} 381.83n 0
+ 505.693n 0 505.893n {vdd}
+ 530.743n {vdd} 530.943n 0
+ 755.626n 0 755.826n {vdd}
+ 780.974n {vdd} 781.174n 0)
va_f_2 a_f_2 0 pwl(0 0
+ 5.17n 0 5.37n {vdd}
+ 30.495n {vdd} 30.695n 0
+ 105.793n 0 105.993n {vdd}
+ 130.332n {vdd} 130.532n 0
+ 255.74n 0 255.94n {vdd}
+ 281.917n {vdd} 282.117n 0
+ 506.616n 0 506.816n {vdd}
+ 530.75n {vdd} 530.95n 0
+ 605.963n 0 606.163n {vdd}
+ 631.973n {vdd} 632.173n 0
+ 656.733n 0 656.933n {vdd}
+ 681.56n {vdd} 681.76n 0
+ 755.316n 0 755.516n {vdd}
+ 780.981n {vdd} 781.181n 0)
va_f_3 a_f_3 0 pwl(0 0
+ 6.998n 0 7.198n {vdd}
+ 30.419n {vdd} 30.619n 0
+ 56.158n 0 56.358n {vdd}
+ 81.458n {vdd} 81.658n 0
+ 106.326n 0 106.526n {vdd}
+ 131.95n {vdd} 132.15n 0
+ 156.671n 0 156.871n {vdd}
+ 180.42n {vdd} 180.62n 0
+ 205.728n 0 205.928n {vdd}
+ 230.865n {vdd} 231.065n 0
+ 506.257n 0 506.457n {vdd}
+ 530.077n {vdd} 530.277n 0
+ 756.591n 0 756.791n {vdd}
+ 781.257n {vdd} 781.457n 0)
va_f_4 a_f_4 0 pwl(0 0
+ 6.284n 0 6.484n {vdd}
+ 30.918n {vdd} 31.118n 0
+ 156.75n 0 156.95n {vdd}
+ 180.066n {vdd} 180.266n 0
+ 205.187n 0 205.387n {vdd}
+ 231.936n {vdd} 232.136n 0
+ 505.281n 0 505.481n {vdd}
+ 531.42n {vdd} 531.62n 0
+ 655.629n 0 655.829n {vdd}
+ 681.307n {vdd} 681.507n 0
+ 756.94n 0 757.14n {vdd}
+ 781.9n {vdd} 782.1n 0)
va_f_5 a_f_5 0 pwl(0 0
+ 5.906n 0 6.106n {vdd}
+ 30.99n {vdd} 31.19n 0
+ 55.713n 0 55.913n {vdd}
+ 81.756n {vdd} 81.956n 0
+ 105.6n 0 105.8n {vdd}
+ 130.026n {vdd} 130.226n 0
+ 156.93n 0 157.13n {vdd}
+ 181.519n {vdd} 181.719n 0
+ 206.511n 0 206.711n {vdd}
+ 231.005n {vdd} 231.205n 0
+ 306.562n 0 306.762n {vdd}
+ 331.587n {vdd} 331.787n 0
+ 506.781n 0 506.981n {vdd}
+ 530.626n {vdd} 530.826n 0
+ 605.296n 0 605.496n {vdd}
+ 630.292n {vdd} 630.492n 0
+ 755.955n 0 756.155n {vdd}
+ 780.936n {vdd} 781.136n 0)
va_f_6 a_f_6 0 pwl(0 0
+ 5.384n 0 5.584n {vdd}
+ 31.661n {vdd} 31.861n 0
+ 106.529n 0 106.729n {vdd}
+ 130.684n {vdd} 130.884n 0
+ 156.981n 0 157.181n {vdd}
+ 181.16n {vdd} 181.36n 0
+ 206.41n 0 206.61n {vdd}
+ 230.401n {vdd} 230.601n 0
+ 305.776n 0 305.976n {vdd}
+ 331.309n {vdd} 331.509n 0
+ 505.065n 0 505.265n {vdd}
+ 530.465n {vdd} 530.665n 0
+ 656.012n 0 656.212n {vdd}
+ 681.771n {vdd} 681.971n 0
+ 756.525n 0 756.725n {vdd}
+ 781.76n {vdd} 781.96n 0)
va_f_7 a_f_7 0 pwl(0 0
+ 5.179n 0 5.379n {vdd}
+ 30.468n {vdd} 30.668n 0
+ 55.195n 0 55.395n {vdd}
+ 81.38n {vdd} 81.58n 0
+ 105.34n 0 105.54n {vdd}
+ 130.871n {vdd} 131.071n 0
+ 155.356n 0 155.556n {vdd}
+ 181.94n {vdd} 182.14n 0
+ 205.459n 0 205.659n {vdd}
+ 231.051n {vdd} 231.251n 0
+ 256.642n 0 256.842n {vdd}
+ 281.21n {vdd} 281.41n 0
+ 306.56n 0 306.76n {vdd}
+ 331.986n {vdd} 332.186n 0
+ 406.873n 0 407.073n {vdd}
+ 431.157n {vdd} 431.357n 0
+ 505.721n 0 505.921n {vdd}
+ 530.733n {vdd} 530.933n 0
+ 606.33n 0 606.53n {vdd}
+ 630.692n {vdd} 630.892n 0)
va_t_0 a_t_0 0 pwl(0 0
+ 55.284n 0 55.484n {vdd}
+ 80.129n {vdd} 80.329n 0
+ 205.892n 0 206.092n {vdd}
+ 230.216n {vdd} 230.416n 0
+ 305.824n 0 306.024n {vdd}
+ 330.723n {vdd} 330.923n 0
+ 406.126n 0 406.326n {vdd}
+ 431.872n {vdd} 432.072n 0
+ 455.435n 0 455.635n {vdd}
+ 481.053n {vdd} 481.253n 0
+ 555.723n 0 555.923n {vdd}
+ 581.201n {vdd} 581.401n 0
+ 706.985n 0 707.185n {vdd}
+ 730.282n {vdd} 730.482n 0)
va_t_1 a_t_1 0 pwl(0 0
+ 156.488n 0 156.688n {vdd}
+ 180.703n {vdd} 180.903n 0
+ 206.45n 0 206.65n {vdd}
+ 231.417n {vdd} 231.617n 0
+ 306.931n 0 307.131n {vdd}
+ 331.58n {vdd} 331.78n 0
+ 406.995n 0 407.195n {vdd}
+ 431.862n {vdd} 432.062n 0
+ 456.533n 0 456.733n {vdd}
+ 481.65n {vdd} 481.85n 0
+ 555.913n 0 556.113n {vdd}
+ 580.94n {vdd} 581.14n 0
+ 605.192n 0 605.392n {vdd}
+ 631.022n {vdd} 631.222n 0
+ 656.615n 0 656.815n {vdd}
+ 681.311n {vdd} 681.511n 0
+ 705.473n 0 705.673n {vdd}
+ 731.188n {vdd} 731.388n 0)
va_t_2 a_t_2 0 pwl(0 0
+ 55.388n 0 55.588n {vdd}
+ 81.892n {vdd} 82.092n 0
+ 156.93n 0 157.13n {vdd}
+ 180.006n {vdd} 180.206n 0
+ 206.223n 0 206.423n {vdd}
+ 230.045n {vdd} 230.245n 0
+ 306.495n 0 306.695n {vdd}
+ 330.5n {vdd} 330.7n 0
+ 356.449n 0 356.649n {vdd}
+ 381.199n {vdd} 381.399n 0
+ 405.265n 0 405.465n {vdd}
+ 430.654n {vdd} 430.854n 0
+ 456.295n 0 456.495n {vdd}
+ 480.249n {vdd} 480.449n 0
+ 555.767n 0 555.967n {vdd}
+ 581.093n {vdd} 581.293n 0
+ 706.68n 0 706.88n {vdd}
+ 731.843n {vdd} 732.043n 0)
va_t_3 a_t_3 0 pwl(0 0
+ 256.694n 0 256.894n {vdd}
+ 280.624n {vdd} 280.824n 0
+ 306.627n 0 306.827n {vdd}
+ 331.193n {vdd} 331.393n 0
+ 355.639n 0 355.839n {vdd}
+ 380.593n {vdd} 380.793n 0
+ 405.816n 0 406.016n {vdd}
+ 430.338n {vdd} 430.538n 0
+ 455.788n 0 455.988n {vdd}
+ 480.07n {vdd} 480.27n 0
+ 556.419n 0 556.619n {vdd}
+ 580.347n {vdd} 580.547n 0
+ 606.434n 0 606.634n {vdd}
+ 631.964n {vdd} 632.164n 0
+ 655.989n 0 656.189n {vdd}
+ 681.431n {vdd} 681.631n 0
+ 705.798n 0 705.998n {vdd}
+ 731.538n {vdd} 731.738n 0)
va_t_4 a_t_4 0 pwl(0 0
+ 56.762n 0 56.962n {vdd}
+ 80.571n {vdd} 80.771n 0
+ 105.404n 0 105.604n {vdd}
+ 131.533n {vdd} 131.733n 0
+ 255.581n 0 255.781n {vdd}
+ 281.226n {vdd} 281.426n 0
+ 306.659n 0 306.859n {vdd}
+ 330.736n {vdd} 330.936n 0
+ 355.715n 0 355.915n {vdd}
+ 380.654n {vdd} 380.854n 0
+ 406.524n 0 406.724n {vdd}
+ 430.122n {vdd} 430.322n 0
+ 455.743n 0 455.943n {vdd}
+ 481.889n {vdd} 482.089n 0
+ 555.292n 0 555.492n {vdd}
+ 581.646n {vdd} 581.846n 0
+ 606.812n 0 607.012n {vdd}
+ 630.85n {vdd} 631.05n 0
+ 705.237n 0 705.437n {vdd}
+ 730.772n {vdd} 730.972n 0)
va_t_5 a_t_5 0 pwl(0 0
+ 256.685n 0 256.885n {vdd}
+ 281.369n {vdd} 281.569n 0
+ 356.04n 0 356.24n {vdd}
+ 380.228n {vdd} 380.428n 0
+ 406.775n 0 406.975n {vdd}
+ 431.171n {vdd} 431.371n 0
+ 455.694n 0 455.894n {vdd}
+ 481.398n {vdd} 481.598n 0
+ 555.177n 0 555.377n {vdd}
+ 581.586n {vdd} 581.786n 0
+ 655.165n 0 655.365n {vdd}
+ 680.692n {vdd} 680.892n 0
+ 706.714n 0 706.914n {vdd}
+ 731.33n {vdd} 731.53n 0)
va_t_6 a_t_6 0 pwl(0 0
+ 55.27n 0 55.47n {vdd}
+ 81.529n {vdd} 81.729n 0
+ 256.872n 0 257.072n {vdd}
+ 281.456n {vdd} 281.656n 0
+ 356.443n 0 356.643n {vdd}
+ 380.696n {vdd} 380.896n 0
+ 406.228n 0 406.428n {vdd}
+ 430.83n {vdd} 431.03n 0
+ 456.243n 0 456.443n {vdd}
+ 480.286n {vdd} 480.486n 0
+ 556.518n 0 556.718n {vdd}
+ 580.435n {vdd} 580.635n 0
+ 606.419n 0 606.619n {vdd}
+ 631.903n {vdd} 632.103n 0
+ 705.893n 0 706.093n {vdd}
+ 731.197n {vdd} 731.397n 0)
va_t_7 a_t_7 0 pwl(0 0
+ 355.319n 0 355.519n {vdd}
+ 380.51n {vdd} 380.71n 0
+ 456.377n 0 456.577n {vdd}
+ 480.159n {vdd} 480.359n 0
+ 556.272n 0 556.472n {vdd}
+ 580.507n {vdd} 580.707n 0
+ 656.368n 0 656.568n {vdd}
+ 681.818n {vdd} 682.018n 0
+ 705.975n 0 706.175n {vdd}
+ 731.096n {vdd} 731.296n 0
+ 756.082n 0 756.282n {vdd}
+ 781.335n {vdd} 781.535n 0)
vb_f_0 b_f_0 0 pwl(0 0
+ 5.04n 0 5.24n {vdd}
+ 30.534n {vdd} 30.734n 0
+ 56.404n 0 56.604n {vdd}
+ 81.9n {vdd} 82.1n 0
+ 105.463n 0 105.663n {vdd}
+ 130.82n {vdd} 131.02n 0
+ 155.883n 0 156.083n {vdd}
+ 180.167n {vdd} 180.367n 0
+ 206.488n 0 206.688n {vdd}
+ 231.295n {vdd} 231.495n 0
+ 255.724n 0 255.924n {vdd}
+ 280.855n {vdd} 281.055n 0
+ 355.779n 0 355.979n {vdd}
+ 380.862n {vdd} 381.062n 0
+ 406.793n 0 406.993n {vdd}
+ 431.845n {vdd} 432.045n 0
+ 455.369n 0 455.569n {vdd}
+ 481.16n {vdd} 481.36n 0
+ 606.194n 0 606.394n {vdd}
+ 631.314n {vdd} 631.514n 0
+ 756.382n 0 756.582n {vdd}
+ 781.028n {vdd} 781.228n 0)
vb_f_1 b_f_1 0 pwl(0 0
+ 5.815n 0 6.015n {vdd}
+ 31.804n {vdd} 32.004n 0
+ 105.892n 0 106.092n {vdd}
+ 130.836n {vdd} 131.036n 0
+ 205.013n 0 205.213n {vdd}
+ 231.226n {vdd} 231.426n 0
+ 255.98n 0 256.18n {vdd}
+ 281.058n {vdd} 281.258n 0
+ 305.274n 0 305.474n {vdd}
+ 331.221n {vdd} 331.421n 0
+ 356.564n 0 356.764n {vdd}
+ 380.2n {vdd} 380.4n 0
+ 406.384n 0 406.584n {vdd}
+ 431.967n {vdd} 432.167n 0
+ 455.255n 0 455.455n {vdd}
+ 481.929n {vdd} 482.129n 0
+ 555.231n 0 555.431n {vdd}
+ 580.073n {vdd} 580.273n 0
+ 605.506n 0 605.706n {vdd}
+ 631.388n {vdd} 631.588n 0
+ 656.235n 0 656.435n {vdd}
+ 681.234n {vdd} 681.434n 0
+ 756.016n 0 756.216n {vdd}
+ 780.802n {vdd} 781.002n 0)
vb_f_2 b_f_2 0 pwl(0 0
+ 5.758n 0 5.958n {vdd}
+ 30.227n {vdd} 30.427n 0
+ 55.395n 0 55.595n {vdd}
+ 80.3n {vdd} 80.5n 0
+ 106.177n 0 106.377n {vdd}
+ 130.577n {vdd} 130.777n 0
+ 155.946n 0 156.146n {vdd}
+ 180.309n {vdd} 180.509n 0
+ 206.818n 0 207.018n {vdd}
+ 231.487n {vdd} 231.687n 0
+ 256.676n 0 256.876n {vdd}
+ 280.538n {vdd} 280.738n 0
+ 306.37n 0 306.57n {vdd}
+ 330.174n {vdd} 330.374n 0
+ 405.979n 0 406.179n {vdd}
+ 430.733n {vdd} 430.933n 0
+ 455.851n 0 456.051n {vdd}
+ 481.261n {vdd} 481.461n 0
+ 556.437n 0 556.637n {vdd}
+ 580.424n {vdd} 580.624n 0
+ 755.898n 0 756.098n {vdd}
+ 780.948n {vdd} 781.148n 0)
vb_f_3 b_f_3 0 pwl(0 0
+ 5.517n 0 5.717n {vdd}
+ 31.983n {vdd} 32.183n 0
+ 105.19n 0 105.39n {vdd}
+ 130.171n {vdd} 130.371n 0
+ 155.244n 0 155.444n {vdd}
+ 181.161n {vdd} 181.361n 0
+ 206.855n 0 207.055n {vdd}
+ 231.963n {vdd} 232.163n 0
+ 305.925n 0 306.125n {vdd}
+ 331.737n {vdd} 331.937n 0
+ 355.353n 0 355.553n {vdd}
+ 381.499n {vdd} 381.699n 0
+ 406.688n 0 406.888n {vdd}
+ 431.056n {vdd} 431.256n 0
+ 456.93n 0 457.13n {vdd}
+ 480.216n {vdd} 480.416n 0
+ 555.629n 0 555.829n {vdd}
+ 581.954n {vdd} 582.154n 0
+ 656.593n 0 656.793n {vdd}
+ 681.221n {vdd} 681.421n 0
+ 756.606n 0 756.806n {vdd}
+ 780.32n {vdd} 780.52n 0)
vb_f_4 b_f_4 0 pwl(0 0
+ 5.126n 0 5.326n {vdd}
+ 31.24n {vdd} 31.44n 0
+ 55.143n 0 55.343n {vdd}
+ 81.806n {vdd} 82.006n 0
+ 155.905n 0 156.105n {vdd}
+ 180.253n {vdd} 180.453n 0
+ 205.447n 0 205.647n {vdd}
+ 230.593n {vdd} 230.793n 0
+ 255.542n 0 255.742n {vdd}
+ 280.839n {vdd} 281.039n 0
+ 306.811n 0 307.011n {vdd}
+ 331.851n {vdd} 332.051n 0
+ 355.218n 0 355.418n {vdd}
+ 380.102n {vdd} 380.302n 0
+ 405.618n 0 405.818n {vdd}
+ 431.36n {vdd} 431.56n 0
+ 456.998n 0 457.198n {vdd}
+ 480.079n {vdd} 480.279n 0
+ 556.472n 0 556.672n {vdd}
+ 581.475n {vdd} 581.675n 0
+ 755.235n 0 755.435n {vdd}
+ 781.847n {vdd} 782.047n 0)
vb_f_5 b_f_5 0 pwl(0 0
+ 5.754n 0 5.954n {vdd}
+ 31.322n {vdd} 31.522n 0
+ 105.72n 0 105.92n {vdd}
+ 131.615n {vdd} 131.815n 0
+ 155.879n 0 156.079n {vdd}
+ 181.451n {vdd} 181.651n 0
+ 206.095n 0 206.295n {vdd}
+ 231.954n {vdd} 232.154n 0
+ 255.234n 0 255.434n {vdd}
+ 281.659n {vdd} 281.859n 0
+ 305.185n 0 305.385n {vdd}
+ 331.214n {vdd} 331.414n 0
+ 356.112n 0 356.312n {vdd}
+ 381.472n {vdd} 381.672n 0
+ 405.952n 0 406.152n {vdd}
+ 430.256n {vdd} 430.456n 0
+ 456.202n 0 456.402n {vdd}
+ 481.312n {vdd} 481.512n 0
+ 556.152n 0 556.352n {vdd}
+ 581.281n {vdd} 581.481n 0
+ 655.442n 0 655.642n {vdd}
+ 681.445n {vdd} 681.645n 0
+ 756.021n 0 756.221n {vdd}
+ 781.394n {vdd} 781.594n 0)
vb_f_6 b_f_6 0 pwl(0 0
+ 5.677n 0 5.877n {vdd}
+ 31.383n {vdd} 31.583n 0
+ 55.44n 0 55.64n {vdd}
+ 80.488n {vdd} 80.688n 0
+ 106.01n 0 106.21n {vdd}
+ 131.416n {vdd} 131.616n 0
+ 156.431n 0 156.631n {vdd}
+ 180.943n {vdd} 181.143n 0
+ 205.739n 0 205.939n {vdd}
+ 231.883n {vdd} 232.083n 0
+ 255.548n 0 255.748n {vdd}
+ 280.583n {vdd} 280.783n 0
+ 306.73n 0 306.93n {vdd}
+ 331.305n {vdd} 331.505n 0
+ 356.65n 0 356.85n {vdd}
+ 381.119n {vdd} 381.319n 0
+ 406.676n 0 406.876n {vdd}
+ 431n {vdd} 431.2n 0
+ 456.972n 0 457.172n {vdd}
+ 480.716n {vdd} 480.916n 0
+ 555.022n 0 555.222n {vdd}
+ 581.625n {vdd} 581.825n 0
+ 605.526n 0 605.726n {vdd}
+ 631.045n {vdd} 631.245n 0
+ 756.832n 0 757.032n {vdd}
+ 781.472n {vdd} 781.672n 0)
vb_f_7 b_f_7 0 pwl(0 0
+ 5.995n 0 6.195n {vdd}
+ 31.299n {vdd} 31.499n 0
+ 106.96n 0 107.16n {vdd}
+ 130.126n {vdd} 130.326n 0
+ 155.788n 0 155.988n {vdd}
+ 180.722n {vdd} 180.922n 0
+ 206.701n 0 206.901n {vdd}
+ 231.033n {vdd} 231.233n 0
+ 256.608n 0 256.808n {vdd}
+ 281.008n {vdd} 281.208n 0
+ 305.64n 0 305.84n {vdd}
+ 330.077n {vdd} 330.277n 0
+ 355.654n 0 355.854n {vdd}
+ 381.764n {vdd} 381.964n 0
+ 406.943n 0 407.143n {vdd}
+ 431.067n {vdd} 431.267n 0
+ 456.894n 0 457.094n {vdd}
+ 481.3n {vdd} 481.5n 0
+ 555.658n 0 555.858n {vdd}
+ 581.709n {vdd} 581.909n 0
+ 606.206n 0 606.406n {vdd}
+ 630.812n {vdd} 631.012n 0
+ 656.375n 0 656.575n {vdd}
+ 681.127n {vdd} 681.327n 0)
vb_t_0 b_t_0 0 pwl(0 0
+ 306.841n 0 307.041n {vdd}
+ 331.572n {vdd} 331.772n 0
+ 506.123n 0 506.323n {vdd}
+ 530.603n {vdd} 530.803n 0
+ 556.763n 0 556.963n {vdd}
+ 580.395n {vdd} 580.595n 0
+ 656.739n 0 656.939n {vdd}
+ 681.941n {vdd} 682.141n 0
+ 706.768n 0 706.968n {vdd}
+ 731.951n {vdd} 732.151n 0)
vb_t_1 b_t_1 0 pwl(0 0
+ 56.687n 0 56.887n {vdd}
+ 81.007n {vdd} 81.207n 0
+ 156.211n 0 156.411n {vdd}
+ 180.994n {vdd} 181.194n 0
+ 506.294n 0 506.494n {vdd}
+ 531.572n {vdd} 531.772n 0
+ 705.401n 0 705.601n {vdd}
+ 731.51n {vdd} 731.71n 0)
vb_t_2 b_t_2 0 pwl(0 0
+ 355.445n 0 355.645n {vdd}
+ 380.586n {vdd} 380.786n 0
+ 506.566n 0 506.766n {vdd}
+ 531.483n {vdd} 531.683n 0
+ 605.398n 0 605.598n {vdd}
+ 630.056n {vdd} 630.256n 0
+ 655.938n 0 656.138n {vdd}
+ 680.442n {vdd} 680.642n 0
+ 706.889n 0 707.089n {vdd}
+ 731.215n {vdd} 731.415n 0)
vb_t_3 b_t_3 0 pwl(0 0
+ 56.057n 0 56.257n {vdd}
+ 81.02n {vdd} 81.22n 0
+ 255.137n 0 255.337n {vdd}
+ 281.466n {vdd} 281.666n 0
+ 506.168n 0 506.368n {vdd}
+ 530.522n {vdd} 530.722n 0
+ 605.129n 0 605.329n {vdd}
+ 630.977n {vdd} 631.177n 0
+ 706.001n 0 706.201n {vdd}
+ 730.745n {vdd} 730.945n 0)
vb_t_4 b_t_4 0 pwl(0 0
+ 105.213n 0 105.413n {vdd}
+ 131.042n {vdd} 131.242n 0
+ 506.683n 0 506.883n {vdd}
+ 530.579n {vdd} 530.779n 0
+ 606.392n 0 606.592n {vdd}
+ 630.451n {vdd} 630.651n 0
+ 655.323n 0 655.523n {vdd}
+ 680.48n {vdd} 680.68n 0
+ 705.968n 0 706.168n {vdd}
+ 731.161n {vdd} 731.361n 0)
vb_t_5 b_t_5 0 pwl(0 0
+ 56.015n 0 56.215n {vdd}
+ 81.403n {vdd} 81.603n 0
+ 506.72n 0 506.92n {vdd}
+ 530.894n {vdd} 531.094n 0
+ 605.794n 0 605.994n {vdd}
+ 631.386n {vdd} 631.586n 0
+ 706.223n 0 706.423n {vdd}
+ 730.228n {vdd} 730.428n 0)
vb_t_6 b_t_6 0 pwl(0 0
+ 506.258n 0 506.458n {vdd}
+ 530.998n {vdd} 531.198n 0
+ 656.195n 0 656.395n {vdd}
+ 680.402n {vdd} 680.602n 0
+ 706.998n 0 707.198n {vdd}
+ 730.552n {vdd} 730.752n 0)
vb_t_7 b_t_7 0 pwl(0 0
+ 55.024n 0 55.224n {vdd}
+ 80.686n {vdd} 80.886n 0
+ 506.308n 0 506.508n {vdd}
+ 530.682n {vdd} 530.882n 0
+ 706.095n 0 706.295n {vdd}
+ 730.397n {vdd} 730.597n 0
+ 756.133n 0 756.333n {vdd}
+ 781.904n {vdd} 782.104n 0)
vci_f ci_f 0 pwl(0 0
+ 6.803n 0 7.003n {vdd}
+ 31.163n {vdd} 31.363n 0
+ 55.534n 0 55.734n {vdd}
+ 80.847n {vdd} 81.047n 0
+ 105.034n 0 105.234n {vdd}
+ 130.281n {vdd} 130.481n 0
+ 155.451n 0 155.651n {vdd}
+ 180.395n {vdd} 180.595n 0
+ 255.555n 0 255.755n {vdd}
+ 281.777n {vdd} 281.977n 0
+ 306.84n 0 307.04n {vdd}
+ 331.718n {vdd} 331.918n 0
+ 356.472n 0 356.672n {vdd}
+ 380.958n {vdd} 381.158n 0
+ 555.829n 0 556.029n {vdd}
+ 581.823n {vdd} 582.023n 0
+ 756.248n 0 756.448n {vdd}
+ 780.893n {vdd} 781.093n 0)
vci_t ci_t 0 pwl(0 0
+ 206.25n 0 206.45n {vdd}
+ 231.914n {vdd} 232.114n 0
+ 406.874n 0 407.074n {vdd}
+ 430.578n {vdd} 430.778n 0
+ 457n 0 457.2n {vdd}
+ 480.339n {vdd} 480.539n 0
+ 506.157n 0 506.357n {vdd}
+ 531.473n {vdd} 531.673n 0
+ 605.417n 0 605.617n {vdd}
+ 631.385n {vdd} 631.585n 0
+ 655.533n 0 655.733n {vdd}
+ 680.889n {vdd} 681.089n 0
+ 706.263n 0 706.463n {vdd}
+ 730.149n {vdd} 730.349n 0)

* block and load
xdut a_f_0 a_f_1 a_f_2 a_f_3 a_f_4 a_f_5 a_f_6 a_f_7 a_t_0 a_t_1 a_t_2 a_t_3 a_t_4 a_t_5 a_t_6 a_t_7 b_f_0 b_f_1 b_f_2 b_f_3 b_f_4 b_f_5 b_f_6 b_f_7 b_t_0 b_t_1 b_t_2 b_t_3 b_t_4 b_t_5 b_t_6 b_t_7 ci_f ci_t ack reset_b
+ vgnd vpwr co_f_0 co_f_1 co_f_2 co_f_3 co_f_4 co_f_5 co_f_6 co_f_7 co_t_0 co_t_1 co_t_2 co_t_3 co_t_4 co_t_5 co_t_6 co_t_7 vudra_chain8
cco_t_0 co_t_0 0 5f
cco_f_0 co_f_0 0 5f
cco_t_1 co_t_1 0 5f
cco_f_1 co_f_1 0 5f
cco_t_2 co_t_2 0 5f
cco_f_2 co_f_2 0 5f
cco_t_3 co_t_3 0 5f
cco_f_3 co_f_3 0 5f
cco_t_4 co_t_4 0 5f
cco_f_4 co_f_4 0 5f
cco_t_5 co_t_5 0 5f
cco_f_5 co_f_5 0 5f
cco_t_6 co_t_6 0 5f
cco_f_6 co_f_6 0 5f
cco_t_7 co_t_7 0 5f
cco_f_7 co_f_7 0 5f

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 0.2n 805n 0 0.2n

* inner pairs under names of their own
let la_t_0 = v(xdut.la_t_0)
let la_f_0 = v(xdut.la_f_0)
let la_t_1 = v(xdut.la_t_1)
let la_f_1 = v(xdut.la_f_1)
let la_t_2 = v(xdut.la_t_2)
let la_f_2 = v(xdut.la_f_2)
let la_t_3 = v(xdut.la_t_3)
let la_f_3 = v(xdut.la_f_3)
let la_t_4 = v(xdut.la_t_4)
let la_f_4 = v(xdut.la_f_4)
let la_t_5 = v(xdut.la_t_5)
let la_f_5 = v(xdut.la_f_5)
let la_t_6 = v(xdut.la_t_6)
let la_f_6 = v(xdut.la_f_6)
let la_t_7 = v(xdut.la_t_7)
let la_f_7 = v(xdut.la_f_7)
let lb_t_0 = v(xdut.lb_t_0)
let lb_f_0 = v(xdut.lb_f_0)
let lb_t_1 = v(xdut.lb_t_1)
let lb_f_1 = v(xdut.lb_f_1)
let lb_t_2 = v(xdut.lb_t_2)
let lb_f_2 = v(xdut.lb_f_2)
let lb_t_3 = v(xdut.lb_t_3)
let lb_f_3 = v(xdut.lb_f_3)
let lb_t_4 = v(xdut.lb_t_4)
let lb_f_4 = v(xdut.lb_f_4)
let lb_t_5 = v(xdut.lb_t_5)
let lb_f_5 = v(xdut.lb_f_5)
let lb_t_6 = v(xdut.lb_t_6)
let lb_f_6 = v(xdut.lb_f_6)
let lb_t_7 = v(xdut.lb_t_7)
let lb_f_7 = v(xdut.lb_f_7)
let lci_t = v(xdut.lci_t)
let lci_f = v(xdut.lci_f)
let p_t_0 = v(xdut.p_t_0)
let p_f_0 = v(xdut.p_f_0)
let p_t_1 = v(xdut.p_t_1)
let p_f_1 = v(xdut.p_f_1)
let p_t_2 = v(xdut.p_t_2)
let p_f_2 = v(xdut.p_f_2)
let p_t_3 = v(xdut.p_t_3)
let p_f_3 = v(xdut.p_f_3)
let p_t_4 = v(xdut.p_t_4)
let p_f_4 = v(xdut.p_f_4)
let p_t_5 = v(xdut.p_t_5)
let p_f_5 = v(xdut.p_f_5)
let p_t_6 = v(xdut.p_t_6)
let p_f_6 = v(xdut.p_f_6)
let p_t_7 = v(xdut.p_t_7)
let p_f_7 = v(xdut.p_f_7)

wrdata chain8.data v(vpwr) v(ack) v(reset_b) v(a_f_0) v(a_f_1) v(a_f_2) v(a_f_3) v(a_f_4) v(a_f_5) v(a_f_6) v(a_f_7) v(a_t_0) v(a_t_1) v(a_t_2) v(a_t_3) v(a_t_4) v(a_t_5) v(a_t_6) v(a_t_7) v(b_f_0) v(b_f_1) v(b_f_2) v(b_f_3) v(b_f_4) v(b_f_5) v(b_f_6) v(b_f_7) v(b_t_0) v(b_t_1) v(b_t_2) v(b_t_3) v(b_t_4) v(b_t_5) v(b_t_6) v(b_t_7) v(ci_f) v(ci_t) la_t_0 la_f_0 la_t_1 la_f_1 la_t_2 la_f_2 la_t_3 la_f_3 la_t_4 la_f_4 la_t_5 la_f_5 la_t_6 la_f_6 la_t_7 la_f_7 lb_t_0 lb_f_0 lb_t_1 lb_f_1 lb_t_2 lb_f_2 lb_t_3 lb_f_3 lb_t_4 lb_f_4 lb_t_5 lb_f_5 lb_t_6 lb_f_6 lb_t_7 lb_f_7 lci_t lci_f p_t_0 p_f_0 p_t_1 p_f_1 p_t_2 p_f_2 p_t_3 p_f_3 p_t_4 p_f_4 p_t_5 p_f_5 p_t_6 p_f_6 p_t_7 p_f_7 v(co_t_0) v(co_f_0) v(co_t_1) v(co_f_1) v(co_t_2) v(co_f_2) v(co_t_3) v(co_f_3) v(co_t_4) v(co_f_4) v(co_t_5) v(co_f_5) v(co_t_6) v(co_f_6) v(co_t_7) v(co_f_7)

* schedule for the counter
echo "chain8 schedule operands 16 deadline 20 stop 805"
echo "chain8 operand 1 a 00 b 00 ci 0 carries 00 start 5 ack 28 release 53 valid 7.098 spacer 32.083"
echo "chain8 operand 2 a 55 b aa ci 0 carries 00 start 55 ack 78 release 103 valid 56.992 spacer 82.000"
echo "chain8 operand 3 a 10 b 10 ci 0 carries 10 start 105 ack 128 release 153 valid 107.060 spacer 132.050"
echo "chain8 operand 4 a 06 b 02 ci 0 carries 06 start 155 ack 178 release 203 valid 157.081 spacer 182.040"
echo "chain8 operand 5 a 07 b 00 ci 1 carries 07 start 205 ack 228 release 253 valid 206.955 spacer 232.063"
echo "chain8 operand 6 a 78 b 08 ci 0 carries 78 start 255 ack 278 release 303 valid 256.972 spacer 282.017"
echo "chain8 operand 7 a 1f b 01 ci 0 carries 1f start 305 ack 328 release 353 valid 307.031 spacer 332.086"
echo "chain8 operand 8 a fc b 04 ci 0 carries fc start 355 ack 378 release 403 valid 356.757 spacer 381.864"
echo "chain8 operand 9 a 7f b 00 ci 1 carries 7f start 405 ack 428 release 453 valid 407.095 spacer 432.067"
echo "chain8 operand 10 a ff b 00 ci 1 carries ff start 455 ack 478 release 503 valid 457.100 spacer 482.029 latency"
echo "chain8 operand 11 a 00 b ff ci 1 carries ff start 505 ack 528 release 553 valid 506.881 spacer 531.672"
echo "chain8 operand 12 a ff b 01 ci 0 carries ff start 555 ack 578 release 603 valid 556.863 spacer 582.054"
echo "chain8 operand 13 a 5a b 3c ci 1 carries 78 start 605 ack 628 release 653 valid 606.912 spacer 632.073"
echo "chain8 operand 14 a aa b 55 ci 1 carries ff start 655 ack 678 release 703 valid 656.839 spacer 682.041"
echo "chain8 operand 15 a ff b ff ci 1 carries ff start 705 ack 728 release 753 valid 707.098 spacer 732.051"
echo "chain8 operand 16 a 80 b 80 ci 0 carries 80 start 755 ack 778 release 803 valid 757.040 spacer 782.004"
.endc
.end
