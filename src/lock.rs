use std::fs::File;
use std::os::fd::AsRawFd;
use std::path::{Path, PathBuf};

use crate::fail;
use crate::files;
use crate::model::Result;

#[derive(Clone, Copy, PartialEq, Eq, Debug)]
pub enum Mode {
    /// characterise, which rewrites run folders and models
    Exclusive,
    /// benches, which read models and may run side by side
    Shared,
}

/// An flock(2) lock on build/locks/NAME.lock. Each holder leaves a file NAME.PID that names its
/// command line, so that a refused run can name the holders. The kernel drops the lock of a process
/// that dies, and its holder file is then taken over by the next run.
#[derive(Debug)]
pub struct Lock {
    _file: File,
    holder: PathBuf,
}

pub fn folder(build: &Path) -> PathBuf {
    build.join("locks")
}

impl Lock {
    pub fn take(build: &Path, name: &str, mode: Mode) -> Result<Lock> {
        let folder = folder(build);
        files::create_dir_all(&folder)?;
        let path = folder.join(format!("{name}.lock"));
        let file = std::fs::OpenOptions::new()
            .create(true)
            .truncate(false)
            .write(true)
            .open(&path)
            .map_err(|e| files::error(&path, e))?;
        let operation = match mode {
            Mode::Exclusive => libc::LOCK_EX,
            Mode::Shared => libc::LOCK_SH,
        };
        // SAFETY: the descriptor belongs to `file`, which outlives the call
        if unsafe { libc::flock(file.as_raw_fd(), operation | libc::LOCK_NB) } != 0 {
            let error = std::io::Error::last_os_error();
            if error.raw_os_error() != Some(libc::EWOULDBLOCK) {
                fail!("{}: cannot lock: {error}", path.display());
            }
            let holders: Vec<String> = holders(&folder, name)?
                .into_iter()
                .filter(|(pid, _, _)| alive(*pid))
                .map(|(pid, command, _)| format!("process {pid} ({command})"))
                .collect();
            let named = match holders.is_empty() {
                true => "another process, which has not yet named itself".to_string(),
                false => holders.join(", "),
            };
            fail!("{} is in use by {named}, which holds {}; wait for it to end or stop it", build.display(), path.display());
        }

        // holder files of processes that no longer hold the lock
        for (pid, command, holder) in holders(&folder, name)? {
            if mode == Mode::Exclusive || !alive(pid) {
                eprintln!(
                    "padtab: taking over the lock on {} of process {pid} ({command}), which ended without releasing it",
                    build.display()
                );
                files::remove_if_present(&holder)?;
            }
        }
        let holder = folder.join(format!("{name}.{}", std::process::id()));
        let command: Vec<String> = std::env::args().collect();
        files::write(&holder, format!("{}\n", command.join(" ")))?;
        Ok(Lock { _file: file, holder })
    }
}

impl Drop for Lock {
    fn drop(&mut self) {
        let _ = std::fs::remove_file(&self.holder);
    }
}

/// the holder files of lock `name`: process, command line, file
fn holders(folder: &Path, name: &str) -> Result<Vec<(u32, String, PathBuf)>> {
    let mut found = Vec::new();
    for path in files::list(folder)? {
        let Some(pid) = path
            .file_name()
            .and_then(|file| file.to_str())
            .and_then(|file| file.strip_prefix(name))
            .and_then(|rest| rest.strip_prefix('.'))
            .and_then(|pid| pid.parse::<u32>().ok())
        else {
            continue;
        };
        let command = std::fs::read_to_string(&path).unwrap_or_default().trim().to_string();
        found.push((pid, if command.is_empty() { "no command line recorded".into() } else { command }, path));
    }
    Ok(found)
}

fn alive(pid: u32) -> bool {
    let Ok(pid) = libc::pid_t::try_from(pid) else { return false };
    // SAFETY: signal 0 only asks whether the process exists
    unsafe { libc::kill(pid, 0) == 0 || std::io::Error::last_os_error().raw_os_error() == Some(libc::EPERM) }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let build = std::env::temp_dir().join(format!("padtab-lock-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        build
    }

    #[test]
    fn a_second_exclusive_holder_is_refused_with_the_first_named() {
        let build = scratch("exclusive");
        let first = Lock::take(&build, "build", Mode::Exclusive).unwrap();
        let err = Lock::take(&build, "build", Mode::Exclusive).unwrap_err().0;
        assert!(err.contains(&format!("process {}", std::process::id())), "{err}");
        assert!(err.contains("is in use by"), "{err}");
        assert!(Lock::take(&build, "build", Mode::Shared).is_err());

        // another lock name is free, and the first is free once dropped
        let other = Lock::take(&build, "bench.tt_025C.buf_svt.vfix0", Mode::Exclusive).unwrap();
        drop(first);
        let again = Lock::take(&build, "build", Mode::Exclusive).unwrap();
        drop((other, again));
        assert_eq!(files::list(&folder(&build)).unwrap().len(), 2, "holder files are left");
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn shared_holders_run_side_by_side_and_keep_an_exclusive_one_out() {
        let build = scratch("shared");
        let one = Lock::take(&build, "build", Mode::Shared).unwrap();
        let two = Lock::take(&build, "build", Mode::Shared).unwrap();
        assert!(Lock::take(&build, "build", Mode::Exclusive).is_err());
        drop(one);
        assert!(Lock::take(&build, "build", Mode::Exclusive).is_err());
        drop(two);
        Lock::take(&build, "build", Mode::Exclusive).unwrap();
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn the_holder_file_of_a_dead_process_is_taken_over() {
        let build = scratch("stale");
        let folder = folder(&build);
        std::fs::create_dir_all(&folder).unwrap();

        // no process has a number above the system's largest
        let largest: u32 = std::fs::read_to_string("/proc/sys/kernel/pid_max").unwrap().trim().parse().unwrap();
        let dead = largest + 1;
        std::fs::write(folder.join(format!("build.{dead}")), "padtab characterise --buffer buf_svt\n").unwrap();
        std::fs::write(folder.join("build.lock"), "").unwrap();

        assert!(!alive(dead));
        let found = holders(&folder, "build").unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].1, "padtab characterise --buffer buf_svt");
        let lock = Lock::take(&build, "build", Mode::Shared).unwrap();
        assert!(!folder.join(format!("build.{dead}")).exists());
        assert!(lock.holder.exists());
        drop(lock);
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn a_lock_folder_that_is_a_file_fails_with_its_path() {
        let build = scratch("file");
        std::fs::create_dir_all(&build).unwrap();
        std::fs::write(build.join("locks"), "").unwrap();
        let err = Lock::take(&build, "build", Mode::Exclusive).unwrap_err().0;
        assert!(err.contains("locks"), "{err}");
        std::fs::remove_dir_all(&build).unwrap();
    }
}
